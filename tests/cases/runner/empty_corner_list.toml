kind = "analog"
corner = []
