.subckt other LP LN VSS
XMN1 LP LN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends other
.subckt osc LP LN TAIL VBTI VDD VSS
XMP1 LP LN VDD VDD sg13_lv_pmos w=240u l=0.2u ng=120 m=1
xmn1 LP LN TAIL VSS sg13_lv_nmos w=160u l=0.2u ng=80 m=1
XMT TAIL VBTI VSS VSS sg13_lv_nmos
XMBAD TAIL VBTI VSS VSS sg13_lv_nmos w=40u 0.13u
.ends osc
