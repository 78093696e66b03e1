# Supply-current study

The study asks which circuit style gives the quietest supply next to a sensitive receiver. Each style's 4-bit adder is placed, routed and extracted, and the wavefront bench of doc/adder4.md drives it through nine DATA and NULL wavefronts at the period of its corner (6 ns at tt, 10 ns at ss). The adder has a supply source of its own (vadder), while its inputs come through afra_inv_1 pairs on a second supply, so the figures below hold the adder's current only. The bench prints them as stretch rows of the sign-off, which compare the styles and gate nothing.

## Figures

Every figure is taken over wavefronts 2 to 9, from the DATA edge of the second wavefront to that of the tenth, which is exactly 8 periods. The first wavefront (15 + 0 + 1 after power-up) and the reset at the end are left out. The current drawn is the current that leaves the supply source into the adder, so current that flows back into the source counts negative.

| Figure | Bench name | How it is measured |
|---|---|---|
| Peak drawn | peak_idd_ua | largest current drawn, over every simulated point and the window's two ends |
| Peak returned | peak_return_ua | largest current flowing back into the supply; where none flows back, the least current drawn, negated |
| Charge per wavefront | charge_fc | current drawn integrated over the window by the trapezoidal rule, divided by 8 |
| Line at the wavefront frequency | line_wavefront_dbua | amplitude of the spectrum's line at 1/period |
| Largest line | line_largest_dbua, line_largest_ghz | largest line other than DC, with its frequency |
| Share above 1 GHz | share_above_1ghz_pct | energy of the lines strictly above 1 GHz over the energy of every line other than DC |

The spectrum is taken without a window. The current over the 8 periods is resampled by linear interpolation at 8192 equal steps, the last one step before the window's end, so every harmonic of the wavefront frequency falls on a bin (the eighth bin is the wavefront frequency). tcllib's math::fourier gives the transform. Each line is the peak amplitude of its sine, as ngspice's `fft` reads it, and a level in dB uA is 20 log10 of that amplitude over 1 uA. A line's energy is half its amplitude squared. At tt, 1 GHz is the sixth harmonic, and at ss the tenth, so the line at exactly 1 GHz counts as below it.

## Results

| Adder | Corner | Peak drawn | Peak returned | Charge per wavefront | Line at the wavefront frequency | Largest line | Share above 1 GHz |
|---|---|---|---|---|---|---|---|
| static | tt, 6 ns | 958.0 uA | 675.1 uA | 651.0 fC | 31.45 dB uA at 166.7 MHz | 43.11 dB uA at 333.3 MHz | 35.09% |
| static | ss, 10 ns | 522.9 uA | 399.8 uA | 581.7 fC | 26.08 dB uA at 100.0 MHz | 37.91 dB uA at 200.0 MHz | 27.61% |

These figures come from `signoff run signoff/afra.toml`, run by `make test` in the CI run (`taskset -c 0,1 bash .ci/run` on a fresh clone) at commit 4667aff. In that run ngspice took 157 s at tt and 235 s at ss, and the resampling and spectrum took 197 ms and 326 ms. The semi-static, SR-latch and kit adders get their rows when they are built.

The workload is that of doc/adder4.md, in which wavefronts 2 to 9 give every bit's full adder each of its 8 input combinations once. Until commit 4667aff the eight sets came from a seed and gave each bit only 4 or 5 combinations. The table below sets the figures of that workload, from the CI run at commit f04fb97, beside the present ones. Both runs measured the same 30-cell netlist, so the difference is the workload's alone.

| Figure | tt, seeded sets | tt, every combination | ss, seeded sets | ss, every combination |
|---|---|---|---|---|
| Peak drawn | 892.5 uA | 958.0 uA | 486.2 uA | 522.9 uA |
| Peak returned | 664.5 uA | 675.1 uA | 393.6 uA | 399.8 uA |
| Charge per wavefront | 647.3 fC | 651.0 fC | 578.4 fC | 581.7 fC |
| Line at the wavefront frequency | 31.33 dB uA | 31.45 dB uA | 25.96 dB uA | 26.08 dB uA |
| Largest line | 43.55 dB uA | 43.11 dB uA | 38.32 dB uA | 37.91 dB uA |
| Share above 1 GHz | 35.15% | 35.09% | 27.52% | 27.61% |

The charge moved by less than 1% and every line by less than 0.5 dB, because every DATA set raises one rail of every input and sets one carry gate and one sum gate of every bit and one register of every output, whatever the operands. The peaks moved more, because they are taken from the single worst edge. The largest line stays at twice the wavefront frequency, because every period holds a DATA and a NULL wavefront of similar charge. The charge at ss is lower in step with that corner's lower supply (1.08 V against 1.20 V).

The waves of the run at 4667aff show where the peaks come from. The largest current drawn in every NULL wavefront comes 208 to 214 ps after the source edge at tt (264 to 273 ps at ss) and lies between 851 and 958 uA at tt. The peak drawn is that of wavefront 9's NULL, after 15 + 15 + 1, and the seeded sets gave 856 to 893 uA at the same point. The returned peak comes 153 to 158 ps (tt) and 178 to 179 ps (ss) after the source edge of every DATA wavefront, when the driver pairs' outputs rise, and it lies between 625 and 675 uA at tt, against 31 to 34 uA at the NULL edges. That points to the rising inputs and KI coupling charge into the adder's supply through the gate capacitance of the devices they drive, rather than to the gates' own switching.

## Second sources

Signoff does not simulate these figures again, so each kind is set once against a hand calculation or a second simulation in tests/wavefront.test, through the same procedures as the bench (benches/supply.tcl).

| Figure | Second source | Result |
|---|---|---|
| Charge per wavefront | eight extracted afra_inv_1 stages at tt, each loaded with 100 fF, against Q = N x C x VDD = 960 fC within 15% | 1010.8 fC. With 200 fF on each stage the chain gives 1972.5 fC, which misses the 100 fF figure. |
| Peak drawn and returned | a 1 kOhm and 1 pF step to VDD and back to VDD/2, against VDD/R and (VDD/2)/R within 1% | 1199.4 uA drawn and 599.6 uA returned against 1200 and 600 uA |
| Spectrum | a 1 mA square wave of 6 ns on irregular time points, against its Fourier series within 1% | 636.6 uA at 166.7 MHz against 2 mA/pi, and 6.694% above 1 GHz against 1 - 8/pi^2 (1 + 1/9 + 1/25) |
| Spectrum | ngspice's `fft` with `specwindow=none` on the same 8192 samples, within 1% | all 52 lines over 1% of the fundamental agree to better than 0.0001% |

ngspice's `fft` labels its bins in steps of 1/(8191 dt) rather than 1/(8192 dt), because it takes the span from the first to the last sample. Its frequencies are therefore 0.012% high, and the test compares the lines bin by bin. These results come from tests/wavefront.test in the same CI run at commit 4667aff, and none of these cases reads the adder's workload.
