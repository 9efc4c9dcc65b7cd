corner = 3
