dac measures: the linear dac with its fcode1 segment open
.param vdd=1.8
.func code() {(v(fc0) + 2*v(fc1) + 4*v(fc2) + 8*v(fc3) + 16*v(fc4) + 32*v(fc5) + 64*v(fc6))/vdd}
vdd vdd 0 {vdd}
vfc6 fc6 0 0
vfc5 fc5 0 0
vfc4 fc4 0 0
vfc3 fc3 0 0
vfc2 fc2 0 0
vfc1 fc1 0 0
vfc0 fc0 0 0
bdac vdd rf i={100u + 1u*(code() - 2*v(fc1)/vdd)}
vring vr 0 0.9
vaf rf vr 0
