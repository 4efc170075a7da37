startup measures: smooth phases with no breakpoints, periods 6 % or 4 % long before a known rise, ck90 late by 2, 4 or 6 %
.param vdd=1.8 tramp=100n ic0=0 ic90=0 ic180=0 ic270=0
.param period=5.317n sharp=20
.param early={period*(1 + 0.06*ic0 - 0.04*ic90)}
.param ton={tramp + 20.037n + 10n*ic270}
.param tjump={ton + 10*early}
.param late={0.04*ic180 + 0.02*ic270}
vdd vdd 0 pwl(0 0 {tramp} {vdd})
bck0 ck0 0 v=((min(time,tjump)-ton)/early + max(time-tjump,0)/period > -0.25) ? vdd/2*(1 + tanh(sharp*sin(2*pi*((min(time,tjump)-ton)/early + max(time-tjump,0)/period)))) : 0
bck90 ck90 0 v=((min(time,tjump)-ton)/early + max(time-tjump,0)/period - 0.25 - late > -0.25) ? vdd/2*(1 + tanh(sharp*sin(2*pi*((min(time,tjump)-ton)/early + max(time-tjump,0)/period - 0.25 - late)))) : 0
bck180 ck180 0 v=((min(time,tjump)-ton)/early + max(time-tjump,0)/period - 0.5 > -0.25) ? vdd/2*(1 + tanh(sharp*sin(2*pi*((min(time,tjump)-ton)/early + max(time-tjump,0)/period - 0.5)))) : 0
bck270 ck270 0 v=((min(time,tjump)-ton)/early + max(time-tjump,0)/period - 0.75 > -0.25) ? vdd/2*(1 + tanh(sharp*sin(2*pi*((min(time,tjump)-ton)/early + max(time-tjump,0)/period - 0.75)))) : 0
