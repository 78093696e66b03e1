* Test case: ngspice's own fft, without a window, on the resampled square wave of tests/wavefront.test.
* The test writes square.raw, 8192 points over 8 periods, into the run folder.
* The deck holds no circuit, so it quits once the spectrum is written.
.control
set specwindow=none
load square.raw
fft i(vadder)
let amplitude = mag(i(vadder))
set wr_singlescale
set wr_vecnames
wrdata spectrum.dat amplitude
* leave before batch mode finds that no circuit was simulated
quit 0
.endc
.end
