startup measures: ck90 and ck270 swapped in the latched ck270 cases, and a start 210 ns after a 100 ns ramp
.param vdd=1.8 tramp=100n ic0=0 ic90=0 ic180=0 ic270=0
.param period=4n edge=100p
.param ton={tramp + 20n + ic0*ic180*(tramp > 50n ? 190n : 175n)}
.param swap={ic270*period/2}
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vck0 ck0 0 pulse(0 {vdd} {ton} {edge} {edge} {period/2 - edge} {period})
vck90 ck90 0 pulse(0 {vdd} {ton + period/4 + swap} {edge} {edge} {period/2 - edge} {period})
vck180 ck180 0 pulse(0 {vdd} {ton + period/2} {edge} {edge} {period/2 - edge} {period})
vck270 ck270 0 pulse(0 {vdd} {ton + 3*period/4 - swap} {edge} {edge} {period/2 - edge} {period})
