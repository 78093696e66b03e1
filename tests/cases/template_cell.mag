magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect 0 348 288 734
<< pwell >>
rect 0 0 288 348
<< nmos >>
rect 131 62 157 210
<< pmos >>
rect 131 410 157 618
<< ndiff >>
rect 63 62 131 210
rect 157 62 225 210
<< pdiff >>
rect 63 410 131 618
rect 157 410 225 618
<< poly >>
rect 131 618 157 654
rect 131 210 157 410
rect 131 26 157 62
<< metal1 >>
rect 0 642 288 702
rect 67 300 125 372
rect 163 231 221 441
rect 0 -30 288 30
<< labels >>
rlabel metal1 0 -30 288 30 0 VSS
port 1 nsew ground bidirectional
rlabel metal1 0 642 288 702 0 VDD
port 2 nsew power bidirectional
rlabel metal1 67 300 125 372 0 A
port 3 nsew signal input
rlabel metal1 163 231 221 441 0 Z
port 4 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 288 672
string MASKHINTS_PSD 0 348 288 672
<< end >>
