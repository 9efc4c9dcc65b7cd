* pwm bench with its reset cut short, starting with PD above VRST
.param pdstart=0.8 treset=0.5n
