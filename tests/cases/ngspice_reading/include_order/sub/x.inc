R5 1 0 1k
