loop_probe: a loop of known gain broken by the loop bench's probe, input of the loop-gain test
* Run: ngspice -b loop_probe.sp   (writes loop_probe_v.txt and loop_probe_i.txt in the current
* folder); both .txt files in this folder are the output of that run.
* The loop: y is loaded by Rin = 2 kOhm; E amplifies v(y) by -1000 through a one-pole RC
* (1 kOhm, 1.59155 nF: 100 kHz) and drives x through Ro = 1 kOhm. The return ratio of the
* controlled source is T = 1000 Rin / (Ro + Rin) / (1 + j f / 100 kHz) = 666.67 / (1 + j f/100k),
* loaded on both sides of the cut (Ro/Rin = 0.5), so neither injection alone gives it.
Ein e1 0 y 0 -1000
Rp e1 e2 1k
Cp e2 0 1.59155n
Eb e3 0 e2 0 1
Ro e3 x 1k
Rin y 0 2k
Vp y x dc 0 ac 0
Ip 0 x dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
alter @vp[acmag] = 1
ac dec 5 10 1g
let xr = real(v(x))
let xi = imag(v(x))
let yr = real(v(y))
let yi = imag(v(y))
let ir = real(i(vp))
let ii = imag(i(vp))
wrdata loop_probe_v.txt xr xi yr yi ir ii
alter @vp[acmag] = 0
alter @ip[acmag] = 1
ac dec 5 10 1g
let xr = real(v(x))
let xi = imag(v(x))
let yr = real(v(y))
let yi = imag(v(y))
let ir = real(i(vp))
let ii = imag(i(vp))
wrdata loop_probe_i.txt xr xi yr yi ir ii
.endc
.end
