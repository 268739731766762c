.subckt alym_inlatch_plain PIN:I LOPEN:I LOPENB:I OUT:O VDD:B VSS:B
XMPIN MUXB PIN VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; input inverter min, PU long: slow data edge helps hold
XMNIN MUXB PIN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNPASS X LOPEN MUXB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; pass gate min, closes at the clock edge
XMPPASS X LOPENB MUXB VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; pass gate min, closes at the clock edge
XMPKEEP Y X VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; storage inverter, min
XMNKEEP Y X VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; storage inverter, min
XMPFB1 FBP LOPEN VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; feedback on while closed, min
XMPFB2 X Y FBP VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; feedback PU, min long
XMNFB2 X Y FBN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; feedback PD, min
XMNFB1 FBN LOPENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; feedback on while closed, min
XMPOUT OUT X VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; drives a decoder or ctrl input; PU long
XMNOUT OUT X VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; drives a decoder or ctrl input; PU long
.ends alym_inlatch_plain
