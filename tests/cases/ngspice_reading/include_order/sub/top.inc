.include x.inc
