* ----------------------------------------------------------------------------
* csd_comparator.spice  four-input StrongARM comparator with SR latch
* ----------------------------------------------------------------------------

.subckt csd_comparator ap an rp rn latch q vdd vss

* ============================================================================
* StrongARM
* ============================================================================

* clocked tail
xtail tail latch vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pairs, ap with rn and an with rp
* lvt for overdrive at ss_cold, 2 um2 each for matching
xap dp ap tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn dp rn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xan dn an tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp dn rp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pair, outn falls when ap + rn wins
xln outn outp dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp outp outn dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge while latch is low, inner nodes included so that no charge
* from the last decision is left on them
xron outn latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrop outp latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdp dp   latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdn dn   latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ============================================================================
* Output latch
* ============================================================================

* equal inverter loads on both outputs
xbufn outn set   vdd vss csd_inv
xbufp outp clear vdd vss csd_inv

* NOR latch holds q through precharge, when set and clear are both low
xnorq clear qb q  vdd vss csd_nor2
xnorb set   q  qb vdd vss csd_nor2

.ends csd_comparator
