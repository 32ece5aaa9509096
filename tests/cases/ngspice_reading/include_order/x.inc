R5 1 0 500
