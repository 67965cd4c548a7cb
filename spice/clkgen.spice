* clkgen: every phase of the IP, made from the bench's P1 P1D P2 P2D (each through 200 ohm with
* 200 ps edges) with the kit's standard cells (sky130_fd_sc_hd, transistor level) and three drivers
* of its own (SHARE, SHT, LATB: the strongest, each finger group as one instance). Every half
* period (50 ns) is a sample; times below are from the sampling instant (P1D or P2D falling).
*   PH1 PH1D PH2 PH2D  the buffered phases of int1 and res2 (their own buffers are gone)
*   PH1DB PH2DB        complements of PH1D and PH2D (int1's bootstrapped switches' ENB, its DAC
*                      enables PH1D.!LATCH and PH2D.!LATCH)
*   TRK TRKB           adders' bottom plates track x, u1, u2 and the references
*   SHARE              adders' bottom plates to VCMO: charge sharing, once TRK has fallen
*   CALS = CAL.!SHD2   the calibration short of the top plates: on through the sharing, off once the
*                      bottom-plate nets have settled, before the trim's charge arrives
*   SHT                the trim's bottom plates (trim4), RT and H2 from their tracking levels to
*                      VCMI (VSS for H2): with SHARE in conversion, after CALS in calibration
*   LATB, LATCH        comparators evaluate while LATB is low, from after the bottom plates and the
*                      trim's plates have settled until P2D (P1D)
*                      rises; LATB drives the seven comparators, LATCH = !LATB int1's DAC enables,
*                      so a bit is held in its latch before LATCH falls and the DAC takes it
*   TOP = (PH1 + PH2).!LATCH   adders' top plates held at VCMI: released when PH1
*                      (PH2) falls, first (bottom-plate sampling), and held again only once LATCH
*                      has fallen, so no comparator's input moves while it decides (FC-9)
* The chain SHARE -> SHD2 -> CALS falls -> SHT -> LATB (calibration; SHARE -> SHT -> LATB and
* SHARE -> SHD2 -> LATB in conversion) runs on gate delays, and each step waits for the one before
* it by logic where the order matters (SHT for CALS, SHARE and TOP for LATCH's fall, TRK for SHARE's
* fall); its sum sets how late LATB falls (benches/timing.sp prints the edges). The first cut's four dlygates before LATCH (F-15)
* are gone: F-15's wrong decisions came from the solver (FC-1), and the chain now holds the trim's
* own steps, each a gate or two, since the decision must be done before PH2 (PH1) rises.
.subckt clkgen P1 P1D P2 P2D CAL PH1 PH1D PH2 PH2D PH1DB PH2DB TOP TRK TRKB SHARE CALS SHT
+ LATCH LATB VDD VSS
* phase buffers for int1 and res2. PH1/PH2: 8 top-plate gates W=4 (int1), 4 W=2 (res2), two CMFBs'
* 16 W=0.42, a NOR input and TOP's NOR, about 80 fF with wire: buf_2 (0.25 ns edges at tt; the
* top-plate switches open at a fixed level, VCMI, so the edge sets no signal-dependent instant)
xb1  P1  VSS VSS VDD VDD PH1  sky130_fd_sc_hd__buf_2
xb3  P2  VSS VSS VDD VDD PH2  sky130_fd_sc_hd__buf_2
* PH1D/PH2D: res2's 4 W=2, int1's two bootstrap enables (W=1) and wire, about 30 fF: buf_2
xb2  P1D VSS VSS VDD VDD PH1D sky130_fd_sc_hd__buf_2
xb4  P2D VSS VSS VDD VDD PH2D sky130_fd_sc_hd__buf_2
* PH1DB/PH2DB from the raw phase (not after PH1D's buffer), so ENB turns the switch off with PH1D:
* two bootstrap ENB (W=1 + W=3) and one NOR input, about 15 fF: inv_1 (int1 samples on its top
* plates, PH1/PH2, so ENB's edge sets no sampling instant)
xi2  P1D VSS VSS VDD VDD PH1DB sky130_fd_sc_hd__inv_1
xi4  P2D VSS VSS VDD VDD PH2DB sky130_fd_sc_hd__inv_1
* gap = !(P1D | P2D), from the raw phases (no buffer's delay): high from each sampling instant
* until the next phase rises; nor2_2: it drives TRK's NOR, SHARE's gate and LATB's nand2_4 (about 16 fF)
xg   P1D P2D VSS VSS VDD VDD gap sky130_fd_sc_hd__nor2_2
* TRK = !(gap | SHARE): falls at the sampling instant, rises only once SHARE has fallen. Load: two
* bootstrap EN, five W=2 NMOS, wire: about 30 fF, nor2_2.
xtrk gap SHARE VSS VSS VDD VDD TRK sky130_fd_sc_hd__nor2_2
* TRKB: two bootstrap ENB (W=1 + W=3) and the VREFP PMOS (W=4), about 30 fF
xtrb TRK VSS VSS VDD VDD TRKB sky130_fd_sc_hd__inv_2
* SHARE = (gap | LATCH) . TRKB: rises as TRK's complement has risen, falls only after LATCH has
* fallen, so no bottom plate moves while a comparator decides. No delay before it: the adders' sample
* is taken when TOP opens their top plates (PH1 falling), so the x switches' own opening instant is
* no sampling instant, and int1's input switches open on PH1DB, earlier. Load: 8 share switches
* (W=16 for x, W=8 for the others, about 130 fF) and wire: o21ai into an inverter of the kit's inv_8
* strength (0.15 ns edge at tt): the kit cell's eight fingers a side as one instance of one finger
* with m=8 (the same circuit at nominal; the fingers share one mismatch draw, which for a driver
* moves only an edge), a quarter of the instances in every simulation of the IP. One finger's
* geometry, not one wide device: the kit bins a W=4 hvt PMOS where slow_cold's mismatch draws give
* a negative mobility (ngspice stops), and a finger of 1.0 is the cell's own, well-characterised bin
xsh  gap LATCH TRKB VSS VSS VDD VDD shn sky130_fd_sc_hd__o21ai_1
xsgn SHARE shn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=8
xsgp SHARE shn VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
* the trim's chain. The comparators must have decided before PH2 (PH1) rises, 3 ns after the sampling
* instant, when int1's and res2's top-plate and CMFB switches kick VCMI, VCMO and the references that
* the trim's bottom plates sit on (timing bench: a 2 mV shift with memory of the last decision when
* they overlapped). So the chain is as short as each mode allows:
*   shd1 = SHARE through a buf_2, shd2 = shd1 through a dlygate4sd1_1: by shd2 the bottom-plate
*          nets (RH, RL, x, u1, u2) are within 0.1% of VCMO at every corner, and in calibration the
*          short has equalised the top plates after them (review TR-3; with the short opening one
*          buf_2 after SHARE, RH was still at 0.89 V at slow_cold)
*   CALS = CAL . !shd2   the short opens only once the bottom plates and the top plates have settled
*   SHT  = SHARE . !CALS the trim's bottom plates, RT and H2 move: with SHARE in conversion (the top
*          plates float from TOP's fall, so the trim's charge may arrive with the sharing: only its
*          final value counts), once the short is off in calibration. A buf_16 drives it: the trim's
*          NMOS pairs conduct only once SHT is above VCMI + Vt, about 1.1 V (a nor2_4 gave a 1.5 ns
*          edge at slow_cold and the trim was still moving as LATB fell, TR2-1)
*   shtd = SHT through two buf_1: the trim's plates have settled to 0.1 mV
*   LATB = !(gx . shd2 . shtd): the comparators evaluate once the bottom plates (shd2) and the
*          trim's plates (shtd) have settled, in both modes, until gap ends in conversion and
*          until P1 rises in calibration (gx, below); LATCH = !LATB
xd1  SHARE VSS VSS VDD VDD shd1 sky130_fd_sc_hd__buf_2
xd2  shd1 VSS VSS VDD VDD shd2 sky130_fd_sc_hd__dlygate4sd1_1
* CALS: seven W=3 shorts (about 35 fF with wire), nor2_2 on CAL's complement
xcb  CAL VSS VSS VDD VDD calb sky130_fd_sc_hd__inv_1
xcs  calb shd2 VSS VSS VDD VDD CALS sky130_fd_sc_hd__nor2_2
* SHT: 7 x 8 trim-bit gates (W=0.42..4), RT's two (W=16) and H2's, about 200 fF with wire: nor2_2
* (from shn, SHARE's complement one inverter earlier) into a two-inverter buffer of the kit's buf_16
* strength: a buf_8 gave a 0.5 ns edge at slow_cold, and the trim's NMOS pairs conduct only above
* about 1.1 V. Written as the kit cell's two stages, each one finger a side with m = its fingers
* (as SHARE's above): first stage 6 fingers (W=0.65/1.0 a finger), output 16 (1:2.7 taper into the
* 200 fF), 4 instances where the kit cell has 44
xstn shn CALS VSS VSS VDD VDD shtp sky130_fd_sc_hd__nor2_2
xs1n shtq shtp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=6
xs1p shtq shtp VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6
xs2n SHT shtq VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=16
xs2p SHT shtq VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
* the trim's settling time from SHT's edge: two buf_1 (one left bit 3 0.22 mV above VCMI as LATB
* fell at slow_cold)
xt1  SHT VSS VSS VDD VDD shta sky130_fd_sc_hd__buf_1
xt2  shta VSS VSS VDD VDD shtd sky130_fd_sc_hd__buf_1
* the window's end: gx = gap | CAL.!P1. In conversion gx = gap (one a21o later). In calibration
* the chain above is three stages longer (CALS, SHT, shtd): LATB fell 3.4 ns after the sampling
* instant at slow_cold and rose with gap 1.1 ns later, so a comparator given 40 mV had not resolved
* when it was reset, its output latch kept the last decision, and the search ran on stale decisions
* (doc/failures.md F-28). So in calibration the window opened at P1D's fall stays open until P1
* rises (gap's end after P2D's fall, 54 ns later): one decision a period, the one that CLK (75 ns
* into the period) samples, and none at P2D's fall, which the logic never samples. The integrators
* are in reset during calibration, so the late LATCH fall (the DAC enables, TOP, SHARE) costs
* nothing there; the plates still track x for 45 ns before each decision.
xp1b P1 VSS VSS VDD VDD p1b sky130_fd_sc_hd__inv_1
xgx  CAL p1b gap VSS VSS VDD VDD gx sky130_fd_sc_hd__a21o_1
* LATB: seven comparators' tails (W=3 PMOS) and resets (4 x W=0.5), about 60 fF with wire: a NAND3
* of the kit's nand3_4 strength, each device one finger with m=4 (as SHARE's above; 6 instances
* where the kit cell has 24): PMOS 4 x W=1 an input, NMOS stack 4 x W=0.65 a device, in the kit
* cell's order: gx (its A) at the output, shtd (its C) at VSS
xlpa LATB gx VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xlpb LATB shd2 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xlpc LATB shtd VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xlna LATB gx lat1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=4
xlnb lat1 shd2 lat2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=4
xlnc lat2 shtd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=4
* LATCH: int1's two DAC-enable NORs, TOP's NOR and SHARE's gate, about 15 fF with wire; it falls
* after LATB has risen, so each decision is held in its latch before anything moves
xlat LATB VSS VSS VDD VDD LATCH sky130_fd_sc_hd__inv_2
* TOP = (PH1 | PH2) . !LATCH: falls with PH1 (PH2), rises once LATCH has fallen (after P2D, P1D).
* 14 top-plate reset gates W=0.5 and wire, about 20 fF
xtp  PH1 PH2 VSS VSS VDD VDD topn sky130_fd_sc_hd__nor2_1
xtop topn LATCH VSS VSS VDD VDD TOP sky130_fd_sc_hd__nor2_1
* estimated wire loads of the phase nets: those to int1 and res2 across the core, those along the
* seven adders and comparators
cw1 PH1 VSS 20f
cw2 PH2 VSS 20f
cw3 PH1D VSS 10f
cw4 PH2D VSS 10f
cw5 PH1DB VSS 5f
cw6 PH2DB VSS 5f
cw7 TOP VSS 10f
cw8 TRK VSS 10f
cw9 TRKB VSS 10f
cw10 SHARE VSS 10f
cw11 CALS VSS 10f
cw12 SHT VSS 5f
cw13 LATCH VSS 5f
cw14 LATB VSS 15f
.ends clkgen
