.subckt alym_calpower RST_N:I F_CE:I F_FSEL:I F_TAP0:I F_TAP1:I F_TAP2:I F_READY:I F_FAIL:I VDDF:B CE_CAL:O FSEL_CAL:O TAP0:O TAP1:O TAP2:O READY:O FAIL:O CAL:O VDD:B VSS:B

* ISOLATION
XMPISO_CEA ceb F_CE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; iso PU: on in standby, short
XMPISO_CEB ceb en VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; iso PU: on in standby, short
XMNISO_CEA ceb F_CE iso_ce_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; iso stack: EN low opens it
XMNISO_CEB iso_ce_x en VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; iso stack: EN low opens it
XMPISO_FSELA fselb F_FSEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; iso PU: on in standby, short
XMPISO_FSELB fselb en VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; iso PU: on in standby, short
XMNISO_FSELA fselb F_FSEL iso_fsel_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; iso stack: EN low opens it
XMNISO_FSELB iso_fsel_x en VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; iso stack: EN low opens it
XMPISO_TAP0A tapb0 F_TAP0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; iso PU: on in standby, short
XMPISO_TAP0B tapb0 en VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; iso PU: on in standby, short
XMNISO_TAP0A tapb0 F_TAP0 iso_tap0_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; iso stack: EN low opens it
XMNISO_TAP0B iso_tap0_x en VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; iso stack: EN low opens it
XMPISO_TAP1A tapb1 F_TAP1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; iso PU: on in standby, short
XMPISO_TAP1B tapb1 en VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; iso PU: on in standby, short
XMNISO_TAP1A tapb1 F_TAP1 iso_tap1_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; iso stack: EN low opens it
XMNISO_TAP1B iso_tap1_x en VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; iso stack: EN low opens it
XMPISO_TAP2A tapb2 F_TAP2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; iso PU: on in standby, short
XMPISO_TAP2B tapb2 en VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; iso PU: on in standby, short
XMNISO_TAP2A tapb2 F_TAP2 iso_tap2_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; iso stack: EN low opens it
XMNISO_TAP2B iso_tap2_x en VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; iso stack: EN low opens it
XMPISO_FAILA failb F_FAIL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; iso PU: on in standby, short
XMPISO_FAILB failb en VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; iso PU: on in standby, short
XMNISO_FAILA failb F_FAIL iso_fail_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; iso stack: EN low opens it
XMNISO_FAILB iso_fail_x en VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; iso stack: EN low opens it

* READY LATCH
XMPSETA setb F_READY VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; set NAND: on in standby

* READY LATCH
XMPSETB setb en VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; set NAND: on in standby

* READY LATCH
XMPSETC setb RST_N VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; set NAND: off in standby
XMNSETA setb F_READY set_x1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; set NAND: 3-stack
XMNSETB set_x1 en set_x2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; set NAND: 3-stack
XMNSETC set_x2 RST_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; set NAND: 3-stack
XMPRDYA rdy setb VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; latch: off in standby
XMPRDYB rdy rdyb VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; latch: holds READY
XMNRDYA rdy setb rdy_x VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; latch: min
XMNRDYB rdy_x rdyb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; latch: min
XMPRDBA rdyb RST_N VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; latch: off in standby
XMPRDBB rdyb rdy VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; latch: off in standby
XMNRDBA rdyb RST_N rdyb_x VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; latch: min
XMNRDBB rdyb_x rdy VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; latch: min

* SEQUENCE CHAIN
XMPD1A d1_p rdyb VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; delay stack: min, long
XMPD1B c1 rdyb d1_p VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; delay stack: min, long
XMND1B c1 rdyb d1_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; delay stack: min, low leakage
XMND1A d1_n rdyb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; delay stack: min, low leakage
XMPD2A d2_p c1 VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; delay stack: min, long
XMPD2B c2 c1 d2_p VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; delay stack: min, long
XMND2B c2 c1 d2_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; delay stack: min, low leakage
XMND2A d2_n c1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; delay stack: min, low leakage
XMPD3A d3_p c2 VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; delay stack: min, long
XMPD3B c3 c2 d3_p VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; delay stack: min, long
XMND3B c3 c2 d3_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; delay stack: min, low leakage
XMND3A d3_n c2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; delay stack: min, low leakage
XMPD4A d4_p c3 VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; delay stack: min, long
XMPD4B holdb c3 d4_p VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; delay stack: min, long
XMND4B holdb c3 d4_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; delay stack: min, low leakage
XMND4A d4_n c3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; delay stack: min, low leakage
XMPD5A d5_p holdb VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; delay stack: min, long
XMPD5B hold holdb d5_p VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; delay stack: min, long
XMND5B hold holdb d5_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; delay stack: min, low leakage
XMND5A d5_n holdb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; delay stack: min, low leakage
XMPD6A d6_p hold VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; delay stack: min, long
XMPD6B c6 hold d6_p VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; delay stack: min, long
XMND6B c6 hold d6_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; delay stack: min, low leakage
XMND6A d6_n hold VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; delay stack: min, low leakage
XMPD7A d7_p c6 VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; delay stack: min, long
XMPD7B c7 c6 d7_p VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; delay stack: min, long
XMND7B c7 c6 d7_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; delay stack: min, low leakage
XMND7A d7_n c6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; delay stack: min, low leakage
XMPD8A d8_p c7 VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; delay stack: min, long
XMPD8B en c7 d8_p VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; delay stack: min, long
XMND8B en c7 d8_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; delay stack: min, low leakage
XMND8A d8_n c7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; delay stack: min, low leakage
XMPD9A d9_p en VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; delay stack: min, long
XMPD9B c9 en d9_p VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; delay stack: min, long
XMND9B c9 en d9_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; delay stack: min, low leakage
XMND9A d9_n en VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; delay stack: min, low leakage
XMPD10A c10 c9 VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; reset bypass PU: min, long
XMPD10B c10 RST_N VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; reset bypass PU: min, long
XMND10A c10 c9 d10_x VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; reset bypass stack: min
XMND10B d10_x RST_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; reset bypass stack: min
XMPD11A d11_p c10 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; header gate PU: on in standby
XMPD11B hdr c10 d11_p VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; header gate PU: on in standby
XMND11B hdr c10 d11_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; header gate PD stack: turns the header on at reset
XMND11A d11_n c10 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; header gate PD stack: turns the header on at reset

* HEADER
XMPHDR VDDF hdr VDD VDD sg13_lv_pmos w=20u l=0.25u ng=4 m=1 ; header 20u: 200 ohm at tt, off current about 2.3 nA/um at ff 125 C

* TAP AND FAIL LATCHES
XMPTAP0D1 tap0_p tapb0 VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; pass PU: min, long
XMPTAP0D2 m_tap0 hold tap0_p VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; pass PU: min, long
XMNTAP0D3 m_tap0 holdb tap0_n2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; pass PD stack: min
XMNTAP0D2 tap0_n2 holdb tap0_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; pass PD stack: min
XMNTAP0D1 tap0_n tapb0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; pass PD: min
XMPTAP0FA tap0f_p m_tap0 VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; keeper stack: long
XMPTAP0FB mb_tap0 m_tap0 tap0f_p VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; keeper stack: long
XMNTAP0FB mb_tap0 m_tap0 tap0f_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; keeper stack: min
XMNTAP0FA tap0f_n m_tap0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; keeper stack: min
XMPTAP0K1 tap0_kp2 mb_tap0 VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; keeper PU stack: min, long
XMPTAP0K3 tap0_kp mb_tap0 tap0_kp2 VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; keeper PU stack: min, long
XMPTAP0K2 m_tap0 holdb tap0_kp VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; keeper PU: min, long
XMNTAP0K2 m_tap0 hold tap0_kn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; keeper PD: min
XMNTAP0K3 tap0_kn mb_tap0 tap0_kn2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; keeper PD stack: min
XMNTAP0K1 tap0_kn2 mb_tap0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; keeper PD stack: min
XMPTAP0OA tap0o_p mb_tap0 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; output stack: long, may be off
XMPTAP0OB TAP0 mb_tap0 tap0o_p VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; output stack: long, may be off
XMNTAP0OB TAP0 mb_tap0 tap0o_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; output stack: drives inlatch and pin
XMNTAP0OA tap0o_n mb_tap0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; output stack: drives inlatch and pin
XMPTAP1D1 tap1_p tapb1 VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; pass PU: min, long
XMPTAP1D2 m_tap1 hold tap1_p VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; pass PU: min, long
XMNTAP1D3 m_tap1 holdb tap1_n2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; pass PD stack: min
XMNTAP1D2 tap1_n2 holdb tap1_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; pass PD stack: min
XMNTAP1D1 tap1_n tapb1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; pass PD: min
XMPTAP1FA tap1f_p m_tap1 VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; keeper stack: long
XMPTAP1FB mb_tap1 m_tap1 tap1f_p VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; keeper stack: long
XMNTAP1FB mb_tap1 m_tap1 tap1f_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; keeper stack: min
XMNTAP1FA tap1f_n m_tap1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; keeper stack: min
XMPTAP1K1 tap1_kp2 mb_tap1 VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; keeper PU stack: min, long
XMPTAP1K3 tap1_kp mb_tap1 tap1_kp2 VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; keeper PU stack: min, long
XMPTAP1K2 m_tap1 holdb tap1_kp VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; keeper PU: min, long
XMNTAP1K2 m_tap1 hold tap1_kn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; keeper PD: min
XMNTAP1K3 tap1_kn mb_tap1 tap1_kn2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; keeper PD stack: min
XMNTAP1K1 tap1_kn2 mb_tap1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; keeper PD stack: min
XMPTAP1OA tap1o_p mb_tap1 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; output stack: long, may be off
XMPTAP1OB TAP1 mb_tap1 tap1o_p VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; output stack: long, may be off
XMNTAP1OB TAP1 mb_tap1 tap1o_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; output stack: drives inlatch and pin
XMNTAP1OA tap1o_n mb_tap1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; output stack: drives inlatch and pin
XMPTAP2D1 tap2_p tapb2 VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; pass PU: min, long
XMPTAP2D2 m_tap2 hold tap2_p VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; pass PU: min, long
XMNTAP2D3 m_tap2 holdb tap2_n2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; pass PD stack: min
XMNTAP2D2 tap2_n2 holdb tap2_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; pass PD stack: min
XMNTAP2D1 tap2_n tapb2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; pass PD: min
XMPTAP2FA tap2f_p m_tap2 VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; keeper stack: long
XMPTAP2FB mb_tap2 m_tap2 tap2f_p VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; keeper stack: long
XMNTAP2FB mb_tap2 m_tap2 tap2f_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; keeper stack: min
XMNTAP2FA tap2f_n m_tap2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; keeper stack: min
XMPTAP2K1 tap2_kp2 mb_tap2 VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; keeper PU stack: min, long
XMPTAP2K3 tap2_kp mb_tap2 tap2_kp2 VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; keeper PU stack: min, long
XMPTAP2K2 m_tap2 holdb tap2_kp VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; keeper PU: min, long
XMNTAP2K2 m_tap2 hold tap2_kn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; keeper PD: min
XMNTAP2K3 tap2_kn mb_tap2 tap2_kn2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; keeper PD stack: min
XMNTAP2K1 tap2_kn2 mb_tap2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; keeper PD stack: min
XMPTAP2OA tap2o_p mb_tap2 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; output stack: long, may be off
XMPTAP2OB TAP2 mb_tap2 tap2o_p VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; output stack: long, may be off
XMNTAP2OB TAP2 mb_tap2 tap2o_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; output stack: drives inlatch and pin
XMNTAP2OA tap2o_n mb_tap2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; output stack: drives inlatch and pin
XMPFAILD1 fail_p failb VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; pass PU: min, long
XMPFAILD2 m_fail hold fail_p VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; pass PU: min, long
XMNFAILD3 m_fail holdb fail_n2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; pass PD stack: min
XMNFAILD2 fail_n2 holdb fail_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; pass PD stack: min
XMNFAILD1 fail_n failb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; pass PD: min
XMPFAILFA failf_p m_fail VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; keeper stack: long
XMPFAILFB mb_fail m_fail failf_p VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; keeper stack: long
XMNFAILFB mb_fail m_fail failf_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; keeper stack: min
XMNFAILFA failf_n m_fail VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; keeper stack: min
XMPFAILK1 fail_kp2 mb_fail VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; keeper PU stack: min, long
XMPFAILK3 fail_kp mb_fail fail_kp2 VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; keeper PU stack: min, long
XMPFAILK2 m_fail holdb fail_kp VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; keeper PU: min, long
XMNFAILK2 m_fail hold fail_kn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; keeper PD: min
XMNFAILK3 fail_kn mb_fail fail_kn2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; keeper PD stack: min
XMNFAILK1 fail_kn2 mb_fail VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; keeper PD stack: min
XMPFAILOA failo_p mb_fail VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; output stack: long, may be off
XMPFAILOB FAIL mb_fail failo_p VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; output stack: long, may be off
XMNFAILOB FAIL mb_fail failo_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; output stack: drives inlatch and pin
XMNFAILOA failo_n mb_fail VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; output stack: drives inlatch and pin

* OUTPUTS
XMPCEOA ceo_p ceb VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; output stack: off in standby

* OUTPUTS
XMPCEOB CE_CAL ceb ceo_p VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; output stack: off in standby
XMNCEOB CE_CAL ceb ceo_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; output stack
XMNCEOA ceo_n ceb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; output stack
XMPFSELOA fselo_p fselb VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; output stack: off in standby
XMPFSELOB FSEL_CAL fselb fselo_p VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; output stack: off in standby
XMNFSELOB FSEL_CAL fselb fselo_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; output stack
XMNFSELOA fselo_n fselb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; output stack
XMPRDYOA rdyo_p rdyb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; output stack: on in standby
XMPRDYOB READY rdyb rdyo_p VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; output stack: on in standby
XMNRDYOB READY rdyb rdyo_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; output stack: off in standby
XMNRDYOA rdyo_n rdyb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; output stack: off in standby
XMPCALOA calo_p rdy VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; output stack: off in standby
XMPCALOB CAL rdy calo_p VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; output stack: off in standby
XMNCALOB CAL rdy calo_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; output stack
XMNCALOA calo_n rdy VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; output stack

* SUPPLY DECOUPLING
XCDEC VDDF VSS cap_cmim w=36e-6 l=36e-6 m=1 ; MIM 36x36u, 1.94 pF: carries the logic's edge current, so the header stays narrow
.ends alym_calpower
