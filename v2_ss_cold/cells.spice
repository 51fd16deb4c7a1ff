* The cells of bench driver
* lvl_shift
.subckt lvl_shift in out outb vdd pvdd vss
XMN1 inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP1 inb in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN2 ind inb vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XMP2 ind inb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMA na ind vss vss sg13_hv_nmos w=16u l=0.45u ng=2
XMB nb inb vss vss sg13_hv_nmos w=16u l=0.45u ng=2
XMC na nb pvdd pvdd sg13_hv_pmos w=1.5u l=0.5u ng=1
XMD nb na pvdd pvdd sg13_hv_pmos w=1.5u l=0.5u ng=1
XMOUTN out na vss vss sg13_hv_nmos w=4u l=0.6u ng=1
XMOUTP out na pvdd pvdd sg13_hv_pmos w=3u l=0.5u ng=1
XMOUTBN outb nb vss vss sg13_hv_nmos w=4u l=0.6u ng=1
XMOUTBP outb nb pvdd pvdd sg13_hv_pmos w=3u l=0.5u ng=1
XMSENSE absent vdd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMLOAD absent vss pvdd pvdd sg13_hv_pmos w=0.3u l=40u ng=1
XCRAMP pvdd absent cap_cmim w=7u l=7u
XMFORCE nb absent vss vss sg13_hv_nmos w=2u l=0.6u ng=1
XMDUMMY na vss vss vss sg13_hv_nmos w=2u l=0.6u ng=1
.ends lvl_shift

* gate_drv
.subckt gate_drv in en gp gn pvdd vss
XMIN inb in vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XMIP inb in pvdd pvdd sg13_hv_pmos w=2.5u l=0.5u ng=1
XMPA gpx in pvdd pvdd sg13_hv_pmos w=2u l=0.5u ng=1
XMPB gpx en pvdd pvdd sg13_hv_pmos w=2u l=0.5u ng=1
XMPC gpx nlow pvdd pvdd sg13_hv_pmos w=2u l=0.5u ng=1
XMPG gpx gny pvdd pvdd sg13_hv_pmos w=2u l=0.5u ng=1
XMNA gpx in pstack1 vss sg13_hv_nmos w=4u l=0.6u ng=1
XMNB pstack1 en pstack2 vss sg13_hv_nmos w=4u l=0.6u ng=1
XMNC pstack2 nlow pstack3 vss sg13_hv_nmos w=4u l=0.6u ng=1
XMNG pstack3 gny vss vss sg13_hv_nmos w=4u l=0.6u ng=1
XMPD gny inb pvdd pvdd sg13_hv_pmos w=2u l=0.5u ng=1
XMPE gny en pvdd pvdd sg13_hv_pmos w=2u l=0.5u ng=1
XMPF gny phigh pvdd pvdd sg13_hv_pmos w=2u l=0.5u ng=1
XMPH gny gpx pvdd pvdd sg13_hv_pmos w=2u l=0.5u ng=1
XMND gny inb nstack1 vss sg13_hv_nmos w=4u l=0.6u ng=1
XMNE nstack1 en nstack2 vss sg13_hv_nmos w=4u l=0.6u ng=1
XMNF nstack2 phigh nstack3 vss sg13_hv_nmos w=4u l=0.6u ng=1
XMNH nstack3 gpx vss vss sg13_hv_nmos w=4u l=0.6u ng=1
XMSN1 nsense gn vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XMSP1 nsense gn pvdd pvdd sg13_hv_pmos w=2.5u l=0.5u ng=1
XMBN1 nbuf nsense vss vss sg13_hv_nmos w=4u l=0.6u ng=1
XMBP1 nbuf nsense pvdd pvdd sg13_hv_pmos w=10u l=0.5u ng=1
XRN1 nbuf nrc vss rppd w=0.5u l=29u
XCN1 nrc vss cap_cmim w=14u l=14u
XMCN nrc gny pvdd pvdd sg13_hv_pmos w=4u l=0.5u ng=1
XMDN1 nlow nrc vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XMDP1 nlow nrc pvdd pvdd sg13_hv_pmos w=2.5u l=0.5u ng=1
XMSN2 psense gp vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XMSP2 psense gp pvdd pvdd sg13_hv_pmos w=2.5u l=0.5u ng=1
XMBN2 pbuf psense vss vss sg13_hv_nmos w=4u l=0.6u ng=1
XMBP2 pbuf psense pvdd pvdd sg13_hv_pmos w=10u l=0.5u ng=1
XRP1 pbuf prc vss rppd w=0.5u l=29u
XCP1 prc vss cap_cmim w=14u l=14u
XMCP prc gp1 vss vss sg13_hv_nmos w=2u l=0.6u ng=1
XMDN2 prcb prc vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XMDP2 prcb prc pvdd pvdd sg13_hv_pmos w=2.5u l=0.5u ng=1
XMDN3 phigh prcb vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XMDP3 phigh prcb pvdd pvdd sg13_hv_pmos w=2.5u l=0.5u ng=1
XMG1N gp1 gpx vss vss sg13_hv_nmos w=16u l=0.6u ng=2
XMG1P gp1 gpx pvdd pvdd sg13_hv_pmos w=40u l=0.5u ng=4
XMG2N gp gp1 vss vss sg13_hv_nmos w=48u l=0.6u ng=6
XMG2P gp gp1 pvdd pvdd sg13_hv_pmos w=300u l=0.5u ng=30
XMH1N gn1 gny vss vss sg13_hv_nmos w=4u l=0.6u ng=1
XMH1P gn1 gny pvdd pvdd sg13_hv_pmos w=10u l=0.5u ng=1
XMH2N gn2 gn1 vss vss sg13_hv_nmos w=16u l=0.6u ng=2
XMH2P gn2 gn1 pvdd pvdd sg13_hv_pmos w=40u l=0.5u ng=4
XMH3N gn gn2 vss vss sg13_hv_nmos w=64u l=0.6u ng=8
XMH3P gn gn2 pvdd pvdd sg13_hv_pmos w=40u l=0.5u ng=4
.ends gate_drv

* hbridge
.subckt hbridge gp gn out pvdd vss
XMP out gp pvdd pvdd sg13_hv_pmos w=8800u l=0.5u ng=880
XMN out gn vss vss sg13_hv_nmos w=2400u l=0.6u ng=240
.ends hbridge
