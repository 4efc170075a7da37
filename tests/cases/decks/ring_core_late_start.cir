ring_core measures: ideal phases starting 10 ns after the ramp, 180 ns in the latched ck0 ck90 case and 205 ns in the latched ck0 ck270 case, ck90 late by 0.01 period
.param vdd=1.8 i_code0=0.49m i_code127=1.85m sel=0 tramp=20n ic0=0 ic90=0 ic180=0 ic270=0
.param period={4n - 2n*sel} edge=50p
.param late={0.01*period}
.param ton={tramp + 10n + 170n*ic0*ic90 + 195n*ic0*ic270}
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vck0 ck0 0 pulse(0 {vdd} {ton} {edge} {edge} {period/2 - edge} {period})
vck90 ck90 0 pulse(0 {vdd} {ton + period/4 + late} {edge} {edge} {period/2 - edge} {period})
vck180 ck180 0 pulse(0 {vdd} {ton + period/2} {edge} {edge} {period/2 - edge} {period})
vck270 ck270 0 pulse(0 {vdd} {ton + 3*period/4} {edge} {edge} {period/2 - edge} {period})
