kind = "analog"

[[spec]
name = "offset_sigma"
