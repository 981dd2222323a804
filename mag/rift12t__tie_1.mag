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
rect 123 58 153 142
<< pmos >>
rect 123 674 153 758
<< ndiff >>
rect 63 117 123 142
rect 63 83 75 117
rect 109 83 123 117
rect 63 58 123 83
rect 153 117 213 142
rect 153 83 167 117
rect 201 83 213 117
rect 153 58 213 83
<< pdiff >>
rect 63 733 123 758
rect 63 699 75 733
rect 109 699 123 733
rect 63 674 123 699
rect 153 733 213 758
rect 153 699 167 733
rect 201 699 213 733
rect 153 674 213 699
<< ndiffc >>
rect 75 83 109 117
rect 167 83 201 117
<< pdiffc >>
rect 75 699 109 733
rect 167 699 201 733
<< poly >>
rect 123 758 153 784
rect 123 475 153 674
rect 89 459 153 475
rect 89 425 99 459
rect 133 425 153 459
rect 89 409 153 425
rect 123 323 187 339
rect 123 289 143 323
rect 177 289 187 323
rect 123 273 187 289
rect 123 142 153 273
rect 123 32 153 58
<< polycont >>
rect 99 425 133 459
rect 143 289 177 323
<< locali >>
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 276 833
rect 75 733 109 799
rect 75 683 109 699
rect 167 733 201 749
rect 99 459 133 475
rect 75 425 99 459
rect 75 409 133 425
rect 75 117 109 409
rect 167 339 201 699
rect 143 323 201 339
rect 177 289 201 323
rect 143 273 177 289
rect 75 67 109 83
rect 167 117 201 133
rect 167 17 201 83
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
flabel locali 167 289 201 733 0 FreeSans 160 0 0 0 HI
port 1 nsew signal output
flabel locali 75 83 109 459 0 FreeSans 160 0 0 0 LO
port 2 nsew signal output
flabel metal1 0 -48 276 48 0 FreeSans 160 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 0 0 276 408 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 0 408 276 816 0 FreeSans 160 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 0 768 276 864 0 FreeSans 160 0 0 0 VPWR
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 816
string LEFclass CORE
string LEFsite rift12t_site
string LEFsymmetry X Y
string MASKHINTS_NPC 79 405 153 479 123 269 197 343
string MASKHINTS_NSDM 0 0 276 408
string MASKHINTS_PSDM 0 408 276 816
string MASKHINTS_STDCELL 0 0 276 816
<< end >>
