magic
tech sky130A
magscale 1 2
timestamp 1797384199
<< checkpaint >>
rect -1260 2114 1536 2124
rect -1298 -852 1574 2114
rect -1260 -1308 1536 -852
<< nwell >>
rect -38 408 314 854
<< pwell >>
rect 0 0 276 408
<< nmos >>
rect 123 58 153 188
<< pmos >>
rect 123 558 153 758
<< ndiff >>
rect 63 174 123 188
rect 63 140 75 174
rect 109 140 123 174
rect 63 106 123 140
rect 63 72 75 106
rect 109 72 123 106
rect 63 58 123 72
rect 153 174 213 188
rect 153 140 167 174
rect 201 140 213 174
rect 153 106 213 140
rect 153 72 167 106
rect 201 72 213 106
rect 153 58 213 72
<< pdiff >>
rect 63 743 123 758
rect 63 709 75 743
rect 109 709 123 743
rect 63 675 123 709
rect 63 641 75 675
rect 109 641 123 675
rect 63 607 123 641
rect 63 573 75 607
rect 109 573 123 607
rect 63 558 123 573
rect 153 743 213 758
rect 153 709 167 743
rect 201 709 213 743
rect 153 675 213 709
rect 153 641 167 675
rect 201 641 213 675
rect 153 607 213 641
rect 153 573 167 607
rect 201 573 213 607
rect 153 558 213 573
<< ndiffc >>
rect 75 140 109 174
rect 75 72 109 106
rect 167 140 201 174
rect 167 72 201 106
<< pdiffc >>
rect 75 709 109 743
rect 75 641 109 675
rect 75 573 109 607
rect 167 709 201 743
rect 167 641 201 675
rect 167 573 201 607
<< poly >>
rect 123 758 153 784
rect 123 339 153 558
rect 89 323 153 339
rect 89 289 99 323
rect 133 289 153 323
rect 89 273 153 289
rect 123 188 153 273
rect 123 32 153 58
<< polycont >>
rect 99 289 133 323
<< locali >>
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 276 833
rect 75 743 109 799
rect 75 675 109 709
rect 75 607 109 641
rect 75 557 109 573
rect 167 743 201 759
rect 167 675 201 709
rect 167 607 201 641
rect 99 323 133 339
rect 99 273 133 289
rect 75 174 109 190
rect 75 106 109 140
rect 75 17 109 72
rect 167 174 201 573
rect 167 106 201 140
rect 167 56 201 72
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
<< viali >>
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< metal1 >>
rect 0 833 276 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 276 833
rect 0 768 276 799
rect 0 17 276 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< labels >>
flabel locali 99 273 133 339 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 0 -48 276 48 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell 0 0 276 408 0 FreeSans 160 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 0 408 276 816 0 FreeSans 160 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 0 768 276 864 0 FreeSans 160 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali 167 106 201 675 0 FreeSans 160 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 276 816
string LEFclass CORE
string LEFsite rift12t_site
string LEFsymmetry X Y
string MASKHINTS_NPC 79 269 153 343
string MASKHINTS_NSDM 0 0 276 408
string MASKHINTS_PSDM 0 408 276 816
string MASKHINTS_STDCELL 0 0 276 816
<< end >>
