* comparator preamplifier
.subckt preamp vdda inp inn outp outn pbias pcasc en enn vss

* tail current
* 5 uA as five units of the reference's 1 uA PMOS; a pcasc cascode would not fit above the pair at 2.15 V
XPT tailsource pbias vdda vdda sg13_hv_pmos w=2u l=4u ng=1 m=5
* enable switch, open while en is low
XPS tail enn tailsource vdda sg13_hv_pmos w=4u l=0.5u ng=1 m=1

* input pair
* Keep L at 1 um, because longer hv PMOS leave weak inversion and the gain would need larger load resistors.
* 300 um2 a device for 0.5 mV of pair offset, with under 1 pF added to ical
XPI1 outn inp tail vdda sg13_hv_pmos w=300u l=1u ng=12 m=1
XPI2 outp inn tail vdda sg13_hv_pmos w=300u l=1u ng=12 m=1

* loads
* The lv NMOS loads take their gates from the resistor midpoint, so they set the common mode near 0.7 V
* and the resistors alone set the differential gain.
* long devices in strong inversion, 80 um2 to keep their offset share near 0.15 mV
XNL1 outp middle vss vss sg13_lv_nmos w=2u l=40u ng=1 m=1
XNL2 outn middle vss vss sg13_lv_nmos w=2u l=40u ng=1 m=1
* 260 kOhm each, a gain of at least 12 at the fast corner
XRL1 outp middle vss rppd w=0.5u l=500u b=0
XRL2 outn middle vss rppd w=0.5u l=500u b=0

* output filter
* Slow the outputs to about 45 ns, just enough to hold the latch kick reaching ical through the pair
* near 0.5 mV at the fast corner, because a slower pole would add to the search's settling.
* one square of rppd in series with each, 0.1 ns beside the 45 ns pole
XRCO1 outp outpcap vss rppd w=2u l=2u b=0
XCO1 outpcap vss cap_cmim w=10u l=10u
XRCO2 outn outncap vss rppd w=2u l=2u b=0
XCO2 outncap vss cap_cmim w=10u l=10u

* wire loads
XCP1 tail vss cparasitic c=10f
XCP2 outp vss cparasitic c=10f
XCP3 outn vss cparasitic c=10f
XCP4 middle vss cparasitic c=5f
.ends preamp
