[frontend]
photodiode_side = 6.0

[frontend.reset]
w = 0.42
l = 0.15
units = 1
fingers = 1

[frontend.window]
vrst = 0.5
vref = 0.2

[frontend.capacitor]
kind = 'mim'
w = 5.0
l = 5.0
units = 2

[frontend.comparator]
bias_current_na = 80.0

[frontend.comparator.input_pair]
w = 3.5
l = 3.0
units = 2
fingers = 2

[frontend.comparator.cascode]
w = 1.0
l = 0.5
units = 2
fingers = 1

[frontend.comparator.load]
w = 2.0
l = 8.0
units = 1
fingers = 1

[frontend.comparator.tail]
w = 0.84
l = 4.0
units = 10
fingers = 1

[frontend.comparator.second_stage]
w = 0.42
l = 1.68
units = 1
fingers = 1

[frontend.comparator.second_load]
w = 0.84
l = 4.0
units = 5
fingers = 1

[frontend.comparator.inverter_n]
w = 0.42
l = 0.15
units = 1
fingers = 1

[frontend.comparator.inverter_p]
w = 0.42
l = 0.15
units = 1
fingers = 1

[frontend.comparator.bias]
w = 0.84
l = 4.0
units = 2
fingers = 1

[frontend.comparator.decoupling]
w = 2.0
l = 4.0
units = 1
fingers = 1
