.subckt lvl_shift in out outb vdd pvdd vss

* INPUT BUFFER
XMN1 inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; minimum L for speed
XMP1 inb in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice the NMOS W for equal edges
XMN2 ind inb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; sized for a sharp edge on the 16u pull-down gate
XMP2 ind inb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; twice the NMOS W for equal edges

* LATCH
XMA na ind vss vss sg13_hv_nmos w=16u l=0.45u ng=2 ; gate sees vdd only, so minimum L; W for 430 uA at 1.08 V ss cold
XMB nb inb vss vss sg13_hv_nmos w=16u l=0.45u ng=2 ; matches XMA
XMC na nb pvdd pvdd sg13_hv_pmos w=1.5u l=0.5u ng=1 ; weak enough for XMA to flip it at 1.08 V, strong enough for a 1 ns rise of na
XMD nb na pvdd pvdd sg13_hv_pmos w=1.5u l=0.5u ng=1 ; matches XMC

* OUTPUT INVERTERS
* The trip point sits low, so the slow rise of na is caught early and the
* rise and fall delays of out agree within 0.2 ns.
XMOUTN out na vss vss sg13_hv_nmos w=4u l=0.6u ng=1 ; L 0.6u for the full pvdd gate swing, strong for a low trip point
XMOUTP out na pvdd pvdd sg13_hv_pmos w=3u l=0.5u ng=1 ; weaker than the NMOS for the low trip point
XMOUTBN outb nb vss vss sg13_hv_nmos w=4u l=0.6u ng=1 ; matches XMOUTN
XMOUTBP outb nb pvdd pvdd sg13_hv_pmos w=3u l=0.5u ng=1 ; matches XMOUTP

* DEFAULT WHILE VDD IS ABSENT
* Without vdd, absent rises to pvdd and XMFORCE pulls nb low, so out is held
* low and outb high whatever the latch held before.
XMSENSE absent vdd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; gate sees vdd only; outdraws XMLOAD by far at 1.08 V
XMLOAD absent vss pvdd pvdd sg13_hv_pmos w=0.3u l=40u ng=1 ; long L keeps the standing current below 1 uA
XCRAMP pvdd absent cap_cmim w=7u l=7u ; 74 fF, several times the node load, so absent rides a fast pvdd ramp
XMFORCE nb absent vss vss sg13_hv_nmos w=2u l=0.6u ng=1 ; overpowers XMD by about 3 to 1 at any pvdd
XMDUMMY na vss vss vss sg13_hv_nmos w=2u l=0.6u ng=1 ; always off, gives na the drain load of XMFORCE

.ends
