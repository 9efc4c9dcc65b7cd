point = 29.8
