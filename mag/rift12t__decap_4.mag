magic
tech sky130A
magscale 1 2
timestamp 1797384199
<< checkpaint >>
rect -1260 2114 1628 2124
rect -1298 -852 1666 2114
rect -1260 -1308 1628 -852
<< nwell >>
rect -38 408 406 854
<< pwell >>
rect 0 0 368 408
<< nmos >>
rect 97 58 271 188
<< pmos >>
rect 97 558 271 758
<< ndiff >>
rect 40 174 97 188
rect 40 140 52 174
rect 86 140 97 174
rect 40 106 97 140
rect 40 72 52 106
rect 86 72 97 106
rect 40 58 97 72
rect 271 174 328 188
rect 271 140 282 174
rect 316 140 328 174
rect 271 106 328 140
rect 271 72 282 106
rect 316 72 328 106
rect 271 58 328 72
<< pdiff >>
rect 40 743 97 758
rect 40 709 52 743
rect 86 709 97 743
rect 40 675 97 709
rect 40 641 52 675
rect 86 641 97 675
rect 40 607 97 641
rect 40 573 52 607
rect 86 573 97 607
rect 40 558 97 573
rect 271 743 328 758
rect 271 709 282 743
rect 316 709 328 743
rect 271 675 328 709
rect 271 641 282 675
rect 316 641 328 675
rect 271 607 328 641
rect 271 573 282 607
rect 316 573 328 607
rect 271 558 328 573
<< ndiffc >>
rect 52 140 86 174
rect 52 72 86 106
rect 282 140 316 174
rect 282 72 316 106
<< pdiffc >>
rect 52 709 86 743
rect 52 641 86 675
rect 52 573 86 607
rect 282 709 316 743
rect 282 641 316 675
rect 282 573 316 607
<< poly >>
rect 97 758 271 784
rect 97 459 271 558
rect 97 425 211 459
rect 245 425 271 459
rect 97 409 271 425
rect 97 323 271 339
rect 97 289 123 323
rect 157 289 271 323
rect 97 188 271 289
rect 97 32 271 58
<< polycont >>
rect 211 425 245 459
rect 123 289 157 323
<< locali >>
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 368 833
rect 52 743 86 799
rect 52 675 86 709
rect 52 607 86 641
rect 52 557 86 573
rect 123 323 157 799
rect 282 743 316 799
rect 282 675 316 709
rect 282 607 316 641
rect 282 557 316 573
rect 123 273 157 289
rect 211 459 245 475
rect 52 174 86 190
rect 52 106 86 140
rect 52 17 86 72
rect 211 17 245 425
rect 282 174 316 190
rect 282 106 316 140
rect 282 17 316 72
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
<< viali >>
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
<< metal1 >>
rect 0 833 368 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 368 833
rect 0 768 368 799
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
<< labels >>
flabel metal1 0 -48 368 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel pwell 0 0 368 408 0 FreeSans 160 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell 0 408 368 816 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 0 768 368 864 0 FreeSans 160 0 0 0 VPWR
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 368 816
string LEFclass CORE SPACER
string LEFsite rift12t_site
string LEFsymmetry X Y
string MASKHINTS_NPC 191 405 265 479 103 269 177 343
string MASKHINTS_NSDM 0 0 368 408
string MASKHINTS_PSDM 0 408 368 816
string MASKHINTS_STDCELL 0 0 368 816
<< end >>
