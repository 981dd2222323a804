magic
tech sky130A
magscale 1 2
timestamp 1797384199
<< checkpaint >>
rect -1260 2114 1352 2124
rect -1298 -852 1390 2114
rect -1260 -1308 1352 -852
<< nwell >>
rect -38 408 130 854
<< pwell >>
rect 0 0 92 408
<< psubdiff >>
rect 29 119 63 144
rect 29 60 63 85
<< nsubdiff >>
rect 29 731 63 756
rect 29 672 63 697
<< psubdiffcont >>
rect 29 85 63 119
<< nsubdiffcont >>
rect 29 697 63 731
<< locali >>
rect 0 799 29 833
rect 63 799 92 833
rect 29 731 63 799
rect 29 681 63 697
rect 29 119 63 135
rect 29 17 63 85
rect 0 -17 29 17
rect 63 -17 92 17
<< viali >>
rect 29 799 63 833
rect 29 -17 63 17
<< metal1 >>
rect 0 833 92 864
rect 0 799 29 833
rect 63 799 92 833
rect 0 768 92 799
rect 0 17 92 48
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 -48 92 -17
<< labels >>
flabel metal1 0 -48 92 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel pwell 0 0 92 408 0 FreeSans 160 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell 0 408 92 816 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 0 768 92 864 0 FreeSans 160 0 0 0 VPWR
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 92 816
string LEFclass CORE WELLTAP
string LEFsite rift12t_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 647 92 816 0 169 92 408
string MASKHINTS_PSDM 0 408 92 647 0 0 92 169
string MASKHINTS_STDCELL 0 0 92 816
<< end >>
