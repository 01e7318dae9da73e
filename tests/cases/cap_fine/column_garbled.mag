magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal1 >>
rect -1760 -626
<< metal6 >>
rect -532 -49 -204 279
rect 204 -49 532 279
<< labels >>
rlabel metal6 -368 100 -288 180 0 a
port 1 nsew
rlabel metal6 288 100 368 180 0 b
port 2 nsew
rlabel metal1 -1753 -619 -1753 -619 0 vss
rlabel metal2 -30 -626 30 -502 0 en
port 3 nsew
rlabel metal1 -1760 -41 -1636 39 0 vss
port 4 nsew
<< end >>
