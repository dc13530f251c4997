rc_probe: RC charge waveform written by wrdata, input of the reader test
* Run: ngspice -b rc_probe.sp   (writes rc_probe.txt in the current folder)
* rc_probe.txt in this folder is the output of that run.
* The charge into C1 is the integral of i(vm0), so C1*v(c)(t) = integral of i(vm0) from 0 to t.
V1 a 0 PULSE(0 1 1u 1n 1n 0.5u 1u)
Vm0 a b 0
R1 b c 1k
C1 c 0 1n
.control
set wr_singlescale
set wr_vecnames
tran 10n 3u
wrdata rc_probe.txt v(c) i(vm0)
.endc
.end
