wavkeel channel bench: the channel alone between 100 ohm differential ports
* one-UI pulse, as pulse_points() in bench/channel_bench.py
.include $ROOT/bench/channel.sp
Vsp sp 0 pwl(0 0 100p 0 180p 0.5 900p 0.5 980p 0) ac 0.5
Vsn sn 0 pwl(0 0 100p 0 180p -0.5 900p -0.5 980p 0) ac -0.5
* 100 ohm differential ports
Rsp sp inp 50
Rsn sn inn 50
Xch inp inn outp outn channel
Rlp outp 0 50
Rln outn 0 50
.control
set num_threads=1
* 25 MHz steps: 40 ns period for the inverse FFT
ac lin 801 1 20e9
let vd = v(outp) - v(outn)
let vdr = real(vd)
let vdi = imag(vd)
set wr_singlescale
wrdata ac.txt vdr vdi
tran 1p 12n 0 1p
let vt = v(outp) - v(outn)
wrdata tran.txt vt
.endc
.end
