* pwm bench with its reset cut short, starting from a discharged PD
.param treset=1n
