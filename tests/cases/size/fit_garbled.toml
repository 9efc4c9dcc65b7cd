# a value without its closing quote

[corner.tt]
kit = "sky130A
