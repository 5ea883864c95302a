* twins.inc: bench twins of both pair cells' devices, held at the cell's node voltages
* by E sources, because the extracted device names are not the schematic's (as pair_op.sp).
* They read Vdsat at the operating point and load nothing.

EVD VD 0 VDD 0 1

* twins of pair A
EATP ATP 0 XDUT.TA_P 0 1
EATN ATN 0 XDUT.TA_N 0 1
EAGP AGP 0 XDUT.XPA.GATE_P 0 1
EAGN AGN 0 XDUT.XPA.GATE_N 0 1
EABI ABI 0 XDUT.XPA.BIAS 0 1
EATS ATS 0 XDUT.XPA.VTN 0 1
EATR ATR 0 XDUT.XPA.VTR 0 1
EARF ARF 0 IREF_A 0 1
XAP1 ATP ATN VD VD sg13_lv_pmos w=48u l=0.13u ng=40
XAP2 ATN ATP VD VD sg13_lv_pmos w=48u l=0.13u ng=40
XAN1 ATP AGP ATS 0 sg13_lv_nmos w=24u l=0.13u ng=20
XAN2 ATN AGN ATS 0 sg13_lv_nmos w=24u l=0.13u ng=20
XAT ATS ATR 0 0 sg13_lv_nmos w=96u l=1u ng=24
XARN ABI ABI ATR 0 sg13_lv_nmos w=16.8u l=0.13u ng=14
XART ATR ATR 0 0 sg13_lv_nmos w=32u l=1u ng=8
XARR ARF ARF VD VD sg13_lv_pmos w=32u l=0.3u ng=4
XARF ABI ARF VD VD sg13_lv_pmos w=128u l=0.3u ng=16

* twins of pair B
EBTP BTP 0 XDUT.TB_P 0 1
EBTN BTN 0 XDUT.TB_N 0 1
EBGP BGP 0 XDUT.XPB.GATE_P 0 1
EBGN BGN 0 XDUT.XPB.GATE_N 0 1
EBBI BBI 0 XDUT.XPB.BIAS 0 1
EBTS BTS 0 XDUT.XPB.VTN 0 1
EBTR BTR 0 XDUT.XPB.VTR 0 1
EBRF BRF 0 IREF_B 0 1
XBP1 BTP BTN VD VD sg13_lv_pmos w=48u l=0.13u ng=40
XBP2 BTN BTP VD VD sg13_lv_pmos w=48u l=0.13u ng=40
XBN1 BTP BGP BTS 0 sg13_lv_nmos w=24u l=0.13u ng=20
XBN2 BTN BGN BTS 0 sg13_lv_nmos w=24u l=0.13u ng=20
XBT BTS BTR 0 0 sg13_lv_nmos w=96u l=1u ng=24
XBRN BBI BBI BTR 0 sg13_lv_nmos w=16.8u l=0.13u ng=14
XBRT BTR BTR 0 0 sg13_lv_nmos w=32u l=1u ng=8
XBRR BRF BRF VD VD sg13_lv_pmos w=32u l=0.3u ng=4
XBRF BBI BRF VD VD sg13_lv_pmos w=128u l=0.3u ng=16
