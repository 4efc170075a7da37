ring_core measures: ideal phases in quadrature, with every phase held low in the latched ck270 case
.param vdd=1.8 i_code0=0.49m i_code127=1.85m sel=0 tramp=20n ic0=0 ic90=0 ic180=0 ic270=0
.param period={4n - 2n*sel} edge=50p
.param swing={vdd*(1 - ic270)}
.param ton={tramp + 30n}
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vck0 ck0 0 pulse(0 {swing} {ton} {edge} {edge} {period/2 - edge} {period})
vck90 ck90 0 pulse(0 {swing} {ton + period/4} {edge} {edge} {period/2 - edge} {period})
vck180 ck180 0 pulse(0 {swing} {ton + period/2} {edge} {edge} {period/2 - edge} {period})
vck270 ck270 0 pulse(0 {swing} {ton + 3*period/4} {edge} {edge} {period/2 - edge} {period})
