* Charge-packet pump for the offset trim memory
.subckt zcd_pump clk pump_en preset hold_mid up dn upf dnf vu vl pbias nbias vh vmid vdd vss

* CLOCK GATE
* xp_clkb precharges clkb while CLK is low, and the series pair discharges it once CLK
* and PUMP_EN are both high. Nothing pulls clkb up again until CLK falls, so a pulse once
* started runs to the end of the high phase. PUMP_EN changes at the sequencer's delay
* after a rising CLK edge: when it falls, that cycle's pulse runs whole with the steering
* inputs already low at t2, as the line ran in every cycle before the gate, and when it
* rises, the line starts late in a cycle with no steering. With the line at rest, the
* charge switches stay closed. A static NAND here cut the pulse short when PUMP_EN fell,
* but at slow the line resets more slowly than t1 leads t2, so t2 still rose in the cut
* pulse.
xn_clkb clkb clk nclk vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pair at twice the minimum, the pull-down of a minimum inverter
xn_clken nclk pump_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pair at twice the minimum, the pull-down of a minimum inverter
xp_clkb clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ precharge, as the inverter it replaces, mid-rail trip with the series nfets

* INPUT INVERTERS
xn_clki clki clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xp_clki clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum with mid-rail trip

xn_upb upb up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xp_upb upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum with mid-rail trip
xn_upi upi upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xp_upi upi upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum with mid-rail trip

xn_dnb dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xp_dnb dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum with mid-rail trip
xn_dni dni dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xp_dni dni dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum with mid-rail trip

xn_upfb upfb upf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xp_upfb upfb upf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum with mid-rail trip
xn_upfi upfi upfb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xp_upfi upfi upfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum with mid-rail trip

xn_dnfb dnfb dnf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xp_dnfb dnfb dnf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum with mid-rail trip
xn_dnfi dnfi dnfb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xp_dnfi dnfi dnfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum with mid-rail trip

* DELAY LINE
* Each stage discharges its own MIM cap from nbias units (10 uA in stages 1 and 4,
* 20 uA in stages 2 and 3 for the drawn wiring), so a stage's delay follows
* C (vdd - trip) / I rather than gate speed. The pump draws no current from pbias,
* which keeps the switching kicks off the preamplifier's tail mirrors.
xp_s1 s1 clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset only, minimum
xn_s1 s1 clki m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, minimum
xn_m1 m1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two nbias units in one device, 10 uA, a slot shorter than two
xc_s1 s1 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2  $ charge switches open near 1.7 ns with the drawn wiring
xn_t1 t1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xp_t1 t1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ trip raised and drive doubled for the drawn tap wiring

xp_s2 s2 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset only, minimum
xn_s2 s2 t1 m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, minimum
xn_m2a m2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ double nbias unit, 10 uA, sized for the drawn wiring
xn_m2b m2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ double nbias unit, 10 uA, sized for the drawn wiring
xc_s2 s2 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2  $ dump closes 0.9 ns later with the drawn wiring
xn_t2 t2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xp_t2 t2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ trip raised and drive doubled for the drawn tap wiring

xp_s3 s3 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset only, minimum
xn_s3 s3 t2 m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, minimum
xn_m3a m3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ double nbias unit, 10 uA, sized for the drawn wiring
xn_m3b m3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ double nbias unit, 10 uA, sized for the drawn wiring
xc_s3 s3 vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8  $ dump opens 0.8 ns later with the drawn wiring
xn_t3 t3 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xp_t3 t3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ trip raised and drive doubled for the drawn tap wiring

xp_s4 s4 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset only, minimum
xn_s4 s4 t3 m4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, minimum
xn_m4 m4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two nbias units in one device, 10 uA, a slot shorter than two
xc_s4 s4 vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45  $ charge switches close 0.4 ns later with the drawn wiring
xn_t4 t4 s4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xp_t4 t4 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum with mid-rail trip

* TAP COMPLEMENTS
xn_t3b t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ doubled for the drawn tap wiring
xp_t3b t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ doubled for the drawn tap wiring
xn_t4b t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ doubled for the drawn tap wiring
xp_t4b t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ doubled for the drawn tap wiring

* CHARGE GATE
* Each gate below takes one tap and the complement of a later one, the
* trigger circuit of the paper on a CMOS implementation of the Modified
* Riccati Rule (Figure 1). The line resets in order when CLK falls (t1
* first), so neither gate can glitch on the way back.
xp_gch1 gchg t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives four switch gates and the drawn gchg wiring
xp_gch2 gchg t4b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives four switch gates and the drawn gchg wiring
xn_gch1 gchg t1 ngch vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series stack, sized for the drawn gchg wiring
xn_gch2 ngch t4b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series stack, sized for the drawn gchg wiring

* DUMP GATES
xp_ndu1 ndu upi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum with mid-rail trip
xp_ndu2 ndu t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum with mid-rail trip
xp_ndu3 ndu t3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ ends the dump, sized for the drawn gate wiring
xn_ndu1 ndu upi nu1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series stack, sized for the drawn gate wiring
xn_ndu2 nu1 t2 nu2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series stack, sized for the drawn gate wiring
xn_ndu3 nu2 t3b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series stack, sized for the drawn gate wiring
xn_gdu gdu ndu vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ holds the dump gate at 0 V, doubled for the drawn gate wiring
xp_gdu gdu ndu vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ mid-rail trip with the doubled nfet

xp_ndl1 ndl dni vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum with mid-rail trip
xp_ndl2 ndl t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum with mid-rail trip
xp_ndl3 ndl t3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ ends the dump, sized for the drawn gate wiring
xn_ndl1 ndl dni nl1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series stack, sized for the drawn gate wiring
xn_ndl2 nl1 t2 nl2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series stack, sized for the drawn gate wiring
xn_ndl3 nl2 t3b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series stack, sized for the drawn gate wiring
xn_gdl gdl ndl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ holds the dump gate at 0 V, doubled for the drawn gate wiring
xp_gdl gdl ndl vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ mid-rail trip with the doubled nfet

* PRESET GATE
* The preset switches close while PRESET and t2 are both high: from when a dump would
* open, so PRESET has settled as the steering inputs have, until the line resets after
* CLK falls. PRESET drives the NAND directly, which is no larger a load on the pin than
* a minimum inverter.
xp_npr1 npr preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum with mid-rail trip
xp_npr2 npr t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum with mid-rail trip, a light load on t2
xn_npr1 npr preset npr1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pair at twice the minimum
xn_npr2 npr1 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pair at twice the minimum, a light load on t2
xn_gpr gpr npr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ a fast fall splits the switches' channel charge evenly
xp_gpr gpr npr vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ mid-rail trip with the doubled nfet, drives 7 um of switch gate

* FINE DUMP GATES
* Copies of the coarse gates, so the fine packets share the coarse timing
xp_nfu1 nfu upfi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum with mid-rail trip
xp_nfu2 nfu t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum with mid-rail trip
xp_nfu3 nfu t3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ ends the dump, sized for the drawn gate wiring
xn_nfu1 nfu upfi fu1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series stack, sized for the drawn gate wiring
xn_nfu2 fu1 t2 fu2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series stack, sized for the drawn gate wiring
xn_nfu3 fu2 t3b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series stack, sized for the drawn gate wiring
xn_gfu gfu nfu vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ holds the dump gate at 0 V, doubled for the drawn gate wiring
xp_gfu gfu nfu vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ mid-rail trip with the doubled nfet

xp_nfl1 nfl dnfi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum with mid-rail trip
xp_nfl2 nfl t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum with mid-rail trip
xp_nfl3 nfl t3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ ends the dump, sized for the drawn gate wiring
xn_nfl1 nfl dnfi fl1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series stack, sized for the drawn gate wiring
xn_nfl2 fl1 t2 fl2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series stack, sized for the drawn gate wiring
xn_nfl3 fl2 t3b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series stack, sized for the drawn gate wiring
xn_gfl gfl nfl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ holds the dump gate at 0 V, doubled for the drawn gate wiring
xp_gfl gfl nfl vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ mid-rail trip with the doubled nfet

* PACKET SWITCHES
xn_chu vu gchg cu vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, least injection
xn_dmu cu gdu vh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, least leakage on vh
xn_chl vl gchg cl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, least injection
xn_dml cl gdl vh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, least leakage on vh
xn_chuf vu gchg cuf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, least injection
xn_dmuf cuf gfu vh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, least leakage on vh
xn_chlf vl gchg clf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, least injection
xn_dmlf clf gfl vh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, least leakage on vh

* PRESET SWITCHES
* Both close together and land vh where the two paths divide VU to VL. Each path is a
* poly resistor from its rail and a switch onto vh. The resistors carry most of the
* drop and move with the corner together, so the switches' sources sit near 0.4 V
* (VU side, at vh) and 0.3 V (VL side): the VU side is 1.3 times wider, and the
* landing stays within a few mV of vmid at every corner, where two equal switches
* straight from the rails land 67 mV below vmid at slow. The paths settle vh in
* about 0.8 ns at slow, and draw about 0.15 mA from VU into VL while closed.
xr_pru vu pu vss sky130_fd_pr__res_high_po w=1.41 l=2  $ about 0.7 kOhm, sets the preset current and the settling
xr_prl vl pl vss sky130_fd_pr__res_high_po w=1.41 l=2  $ the VU side's twin
xn_pru pu gpr vh vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38  $ VU side, source at vh: 1.3 times the VL side for equal on-resistance with the resistors
xn_prl pl gpr vh vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ VL side, about 0.4 kOhm at slow, a third of its path

* PACKET CAPACITORS
xc_cu cu vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ the Ch unit, about 20 fF
xc_cl cl vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ the Ch unit, about 20 fF

* FINE PACKET CAPACITORS
* A quarter of the unit's area. With the switches' own 1.5 fF they give about a
* third of the coarse step, which sets the residual once the loop dithers.
xc_cuf cuf vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5  $ quarter unit
xc_clf clf vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5  $ quarter unit

* VMID DIVIDER
* About 0.6 uA from vu to vl at typical, eight equal segments
xr_u1 vu vmu1 vss sky130_fd_pr__res_high_po w=0.35 l=90  $ about 80 kOhm
xr_u2 vmu1 vmu2 vss sky130_fd_pr__res_high_po w=0.35 l=90  $ about 80 kOhm
xr_u3 vmu2 vmu3 vss sky130_fd_pr__res_high_po w=0.35 l=90  $ about 80 kOhm
xr_u4 vmu3 vdiv vss sky130_fd_pr__res_high_po w=0.35 l=90  $ about 80 kOhm
xr_l1 vdiv vml1 vss sky130_fd_pr__res_high_po w=0.35 l=90  $ about 80 kOhm
xr_l2 vml1 vml2 vss sky130_fd_pr__res_high_po w=0.35 l=90  $ about 80 kOhm
xr_l3 vml2 vml3 vss sky130_fd_pr__res_high_po w=0.35 l=90  $ about 80 kOhm
xr_l4 vml3 vl vss sky130_fd_pr__res_high_po w=0.35 l=90  $ about 80 kOhm
xc_mid vmid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF, holds vmid against kicks from the trim gate

* VMID HOLD
* HOLD_MID opens the switch before the trim tail stops and closes it once the tail has
* restarted, so the trim pair's channel charge leaves vmid and comes back to it as it
* does on vh. Through the divider, vmid would settle after the stop and take the
* whole kick again at wake-up.
* The switch has no dummy. vdiv carries about 1.5 fF, so nearly all of the channel charge
* lands on vmid and a half-size dummy cancels too little. A full-size one on HOLD_MID
* cancels the step while vmid is held, but not the step left once the switch closes
* again, which is the one the preamplifier sees after wake-up.
xn_hmb hold_midb hold_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xp_hmb hold_midb hold_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum with mid-rail trip
xn_hold vdiv hold_midb vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, least injection onto vmid

* NBIAS BYPASS
xc_nbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ 75 fF, soaks up kicks from the delay line

* HOLDING CAPACITOR
* Lines from here to the end of the section are generated by zcd_pump_ch.py
xc_h01 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h02 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h03 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h04 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h05 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h06 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h07 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h08 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h09 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h10 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h11 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h12 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h13 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h14 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h15 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h16 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h17 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h18 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h19 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h20 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h21 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h22 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h23 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h24 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h25 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h26 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h27 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h28 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h29 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h30 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h31 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h32 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h33 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h34 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h35 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h36 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h37 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h38 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h39 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h40 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h41 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h42 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h43 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h44 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h45 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h46 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h47 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h48 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h49 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h50 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h51 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h52 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h53 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h54 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h55 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h56 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h57 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h58 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h59 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h60 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h61 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h62 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h63 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64
xc_h64 vh vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ same unit as Cu, so the ratio is 64

.ends zcd_pump
