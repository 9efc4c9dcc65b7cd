# a table header without its closing bracket
start = "params/size/reference.toml"

[targets
offset_sigma_mv = 2.4
