* sc_accumulator: switched-capacitor accumulator for the restart runner's tests

.param period=1u
.option reltol=1e-5

* phase 1 while CLK is high, phase 2 while CLKB is high
vclk clk 0 pulse(0 1.8 {period / 10} 5n 5n {0.4 * period} {period})
vclkb clkb 0 pulse(1.8 0 {period / 10} 5n 5n {0.4 * period} {period})

* input ramps from 0.1 V to 0.6 V
vin in 0 pwl(0 0.1 10u 0.6)

* Cs samples the input in phase 1 and shares its charge with Cacc in phase 2
m1 top clk in 0 nswitch w=2u l=1u
m2 acc clkb top 0 nswitch w=2u l=1u
.model nswitch nmos level=1 vto=0.4 kp=200u
cs top 0 1p
cacc acc 0 5p
racc acc 0 10meg

* a slow injection into the accumulator that follows time itself
binj 0 acc i = 0.05u * (1 + sin(1e6 * time))
.end
