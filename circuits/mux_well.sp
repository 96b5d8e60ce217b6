* multiplexer well parasitics
* The layout draws the well but no device for its junctions, so the level
* above places this beside supply_mux, on the same nets.
.subckt supply_mux_well vs1 vs2 vdda vwell vss

* n-well to substrate junction of the drawn well
* The kit has no model of it. The drawn well is 5621 um2 with 366 um of edge
* (layout/core.tcl prints both), saturation current 2.3e-19 A/um2 as for the
* kit's n+ to substrate diode, and 0.1 fF/um2 plus 0.5 fF/um for the lightly
* doped junction.
DNW vss vwell nwell_junction area=1
.model nwell_junction d (is=1.3e-15 n=1.01 xti=5 eg=1.12 cjo=745f m=0.4 vj=0.6)

* vertical pnp of the pass device p+ areas, emitters at vs1, vs2 and vdda
* Keep the kit's collector to emitter area ratio so that the junction
* above stays the one model of the remaining well.
XQ1 vss vwell vs1 pnpMPA a=20p p=90u ac=133p pc=60u
XQ2 vss vwell vs2 pnpMPA a=20p p=90u ac=133p pc=60u
XQ3 vss vwell vdda pnpMPA a=40p p=180u ac=267p pc=120u
.ends supply_mux_well
