.subckt alym_sense RBL:B SAE:I Q:O VDD:B VSS:B
XMP1 S1 RBL VDD VDD sg13_lv_pmos w=1.0u l=0.25u ng=1 m=1 ; Wide PMOS, L 0.25 for standby: trip 0.54 to 0.59 VDD
XMN1 S1 RBL NS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NMOS stack weakens the pull-down
XMN1B NS RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPE SAEB SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; Local SAE inverter, fast: SAEB enables the slave pull-up
XMNE SAEB SAE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPM1 MP S1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; Master open while SAE low
XMPM2 MB SAE MP VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMNM2 MB SAEB MN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNM1 MN S1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPM3 M MB VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMNM3 M MB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPM4 MFP M VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; Master feedback, weak, closed while SAE high
XMPM5 MB SAEB MFP VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1
XMNM5 MB SAE MFN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNM4 MFN M VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPS1 SP MB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; Slave open while SAE high, sized to flip within the SAE pulse
XMPS2 SB SAEB SP VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMNS2 SB SAE SN VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMNS1 SN MB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMPL S SB VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; Slave loop inverter, light load; PU long, off while Q is 0
XMNL S SB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPS4 SFP S VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; Slave feedback, weak, closed while SAE low
XMPS5 SB SAE SFP VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1
XMNS5 SB SAEB SFN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNS4 SFN S VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPQ Q SB VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; Q driver: kit inv_1, 5 fF and the logic
XMNQ Q SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends alym_sense
