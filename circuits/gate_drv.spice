.subckt gate_drv in en gp gn pvdd vss

* INPUT INVERTER
XMIN inb in vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ; small load on the level shifter
XMIP inb in pvdd pvdd sg13_hv_pmos w=2.5u l=0.5u ng=1 ; 2.5 times the NMOS W for equal edges

* PMOS SIDE REQUEST
* gpx is low only with in and en high, the NMOS gate seen low and no NMOS request
XMPA gpx in pvdd pvdd sg13_hv_pmos w=2u l=0.5u ng=1 ; NAND4 pull-up, one of four in parallel
XMPB gpx en pvdd pvdd sg13_hv_pmos w=2u l=0.5u ng=1 ; NAND4 pull-up
XMPC gpx nlow pvdd pvdd sg13_hv_pmos w=2u l=0.5u ng=1 ; NAND4 pull-up
XMPG gpx gny pvdd pvdd sg13_hv_pmos w=2u l=0.5u ng=1 ; NAND4 pull-up
XMNA gpx in pstack1 vss sg13_hv_nmos w=4u l=0.6u ng=1 ; four in series, so four times the inverter W
XMNB pstack1 en pstack2 vss sg13_hv_nmos w=4u l=0.6u ng=1 ; NAND4 stack
XMNC pstack2 nlow pstack3 vss sg13_hv_nmos w=4u l=0.6u ng=1 ; NAND4 stack
XMNG pstack3 gny vss vss sg13_hv_nmos w=4u l=0.6u ng=1 ; NAND4 stack, the slow cross input at the bottom

* NMOS SIDE REQUEST
* gny is low only with in low, en high, the PMOS gate seen high and no PMOS request
XMPD gny inb pvdd pvdd sg13_hv_pmos w=2u l=0.5u ng=1 ; NAND4 pull-up
XMPE gny en pvdd pvdd sg13_hv_pmos w=2u l=0.5u ng=1 ; NAND4 pull-up
XMPF gny phigh pvdd pvdd sg13_hv_pmos w=2u l=0.5u ng=1 ; NAND4 pull-up
XMPH gny gpx pvdd pvdd sg13_hv_pmos w=2u l=0.5u ng=1 ; NAND4 pull-up
XMND gny inb nstack1 vss sg13_hv_nmos w=4u l=0.6u ng=1 ; NAND4 stack
XMNE nstack1 en nstack2 vss sg13_hv_nmos w=4u l=0.6u ng=1 ; NAND4 stack
XMNF nstack2 phigh nstack3 vss sg13_hv_nmos w=4u l=0.6u ng=1 ; NAND4 stack
XMNH nstack3 gpx vss vss sg13_hv_nmos w=4u l=0.6u ng=1 ; NAND4 stack, the slow cross input at the bottom

* GATE SENSING
* Each request waits for the other gate to pass mid-rail and then for an rppd
* and MIM delay of about 3 ns, which varies less over the corners than a
* chain of gates would. The delay applies to the other gate's turn-off only.
* As soon as the other side requests its device, XMCN or XMCP clears the RC
* node, three stages before that gate moves, so a runt request too short to
* reach the sense inverter cannot leave a stale permission.
XMSN1 nsense gn vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ; senses the 2400u gate with little load
XMSP1 nsense gn pvdd pvdd sg13_hv_pmos w=2.5u l=0.5u ng=1 ; 2.5 times the NMOS W
XMBN1 nbuf nsense vss vss sg13_hv_nmos w=4u l=0.6u ng=1 ; 450 ohm, small against the 15 kohm delay resistor
XMBP1 nbuf nsense pvdd pvdd sg13_hv_pmos w=10u l=0.5u ng=1 ; 730 ohm, small against the delay resistor
XRN1 nbuf nrc vss rppd w=0.5u l=29u ; 15 kohm, with XCN1 about 3 ns to mid-rail
XCN1 nrc vss cap_cmim w=14u l=14u ; 294 fF
XMCN nrc gny pvdd pvdd sg13_hv_pmos w=4u l=0.5u ng=1 ; clears the delay while the NMOS is requested, far stronger than the 15 kohm
XMDN1 nlow nrc vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ; squares the RC edge
XMDP1 nlow nrc pvdd pvdd sg13_hv_pmos w=2.5u l=0.5u ng=1 ; 2.5 times the NMOS W

XMSN2 psense gp vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ; senses the 8800u gate with little load
XMSP2 psense gp pvdd pvdd sg13_hv_pmos w=2.5u l=0.5u ng=1 ; 2.5 times the NMOS W
XMBN2 pbuf psense vss vss sg13_hv_nmos w=4u l=0.6u ng=1 ; 450 ohm, small against the 15 kohm delay resistor
XMBP2 pbuf psense pvdd pvdd sg13_hv_pmos w=10u l=0.5u ng=1 ; 730 ohm, small against the delay resistor
XRP1 pbuf prc vss rppd w=0.5u l=29u ; 15 kohm, with XCP1 about 3 ns to mid-rail
XCP1 prc vss cap_cmim w=14u l=14u ; 294 fF
XMCP prc gp1 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 ; clears the delay while the PMOS is requested, about 0.5 mA into the 294 fF node
XMDN2 prcb prc vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ; squares the RC edge
XMDP2 prcb prc pvdd pvdd sg13_hv_pmos w=2.5u l=0.5u ng=1 ; 2.5 times the NMOS W
XMDN3 phigh prcb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ; restores the polarity for the NAND
XMDP3 phigh prcb pvdd pvdd sg13_hv_pmos w=2.5u l=0.5u ng=1 ; 2.5 times the NMOS W

* PMOS GATE CHAIN
* The final stage turns the bridge PMOS on through a narrow pull-down, so gp
* falls in about 3 ns and out switches softly, and turns it off through a wide
* pull-up in about 1 ns, which keeps the dead time short.
XMG1N gp1 gpx vss vss sg13_hv_nmos w=24u l=0.6u ng=3 ; drives the 1.8 pF input of the final stage in about 0.5 ns
XMG1P gp1 gpx pvdd pvdd sg13_hv_pmos w=60u l=0.5u ng=6 ; 2.5 times the NMOS W
XMG2N gp gp1 vss vss sg13_hv_nmos w=48u l=0.6u ng=6 ; turn-on, about 3 ns fall of the 8800u gate
XMG2P gp gp1 pvdd pvdd sg13_hv_pmos w=600u l=0.5u ng=60 ; turn-off, about 1 ns rise of the 8800u gate, holds it against the drain kick

* NMOS GATE CHAIN
XMH1N gn1 gny vss vss sg13_hv_nmos w=4u l=0.6u ng=1 ; taper about 4 per stage toward the 2400u gate
XMH1P gn1 gny pvdd pvdd sg13_hv_pmos w=10u l=0.5u ng=1 ; 2.5 times the NMOS W
XMH2N gn2 gn1 vss vss sg13_hv_nmos w=16u l=0.6u ng=2 ; taper 4
XMH2P gn2 gn1 pvdd pvdd sg13_hv_pmos w=40u l=0.5u ng=4 ; taper 4
XMH3N gn gn2 vss vss sg13_hv_nmos w=64u l=0.6u ng=8 ; turn-off, about 1 ns fall, holds the gate against the drain kick
XMH3P gn gn2 pvdd pvdd sg13_hv_pmos w=40u l=0.5u ng=4 ; turn-on, about 3 ns rise of the 2400u gate, so out switches softly

.ends
