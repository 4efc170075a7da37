startup measures: ideal phases in quadrature, the latest start in the first case
.param vdd=1.8 tramp=100n ic0=0 ic90=0 ic180=0 ic270=0
.param period=4n edge=100p
.param ton={tramp + 150n - 10n*ic0 - 20n*ic90 - 30n*ic180 - 40n*ic270}
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vck0 ck0 0 pulse(0 {vdd} {ton} {edge} {edge} {period/2 - edge} {period})
vck90 ck90 0 pulse(0 {vdd} {ton + period/4} {edge} {edge} {period/2 - edge} {period})
vck180 ck180 0 pulse(0 {vdd} {ton + period/2} {edge} {edge} {period/2 - edge} {period})
vck270 ck270 0 pulse(0 {vdd} {ton + 3*period/4} {edge} {edge} {period/2 - edge} {period})
