* clkgen: the quantizer's phases, made from the bench's P1 P1D P2 P2D with the kit's standard
* cells (sky130_fd_sc_hd, transistor level). Every half period (50 ns) is a sample:
*   TOP   = P1.P1D | P2.P2D  adders' top plates held at VCMI: released when P1 (P2) falls, first
*                          (bottom-plate sampling), and held again only from P2D (P1D), so the
*                          comparators' inputs stay still while they decide
*   TRK   = P1D | P2D      adders' bottom plates track x, u1, u2 and the references
*   SHARE = !(P1D | P2D)   adders' bottom plates go to VCMO: charge sharing at each sampling instant
*   LATCH = SHARE, delayed on its rising edge only     comparators evaluate (about 2.5 ns)
*   P1B P1DB P2B P2DB      complements of the phases, for the bootstrapped switches
* TRK and SHARE come from a cross-coupled NOR pair, so they never overlap: SHARE rises only
* after TRK (delayed by one dlygate, about 0.25 ns at slow_hot, so the bootstrapped x switch has
* opened) has fallen, and TRK rises only after SHARE has fallen.
.subckt clkgen P1 P1D P2 P2D TOP TRK TRKB SHARE LATCH P1B P1DB P2B P2DB VDD VSS
* input buffers: the bench drives the phases through 200 ohm; buf_2 gives sharp edges inside
xb1  P1  VSS VSS VDD VDD p1i  sky130_fd_sc_hd__buf_2
xb2  P1D VSS VSS VDD VDD p1di sky130_fd_sc_hd__buf_2
xb3  P2  VSS VSS VDD VDD p2i  sky130_fd_sc_hd__buf_2
xb4  P2D VSS VSS VDD VDD p2di sky130_fd_sc_hd__buf_2
* top-plate reset: 14 switch gates (7 adders), about 30 fF: a22o_2
xtop p1i p1di p2i p2di VSS VSS VDD VDD TOP sky130_fd_sc_hd__a22o_2
* raw tracking phase and its complement
xa   p1di p2di VSS VSS VDD VDD trka sky130_fd_sc_hd__or2_1
xab  p1di p2di VSS VSS VDD VDD trkab sky130_fd_sc_hd__nor2_1
* non-overlapping pair: TRK = trka & !SHARE ; SHARE = !trka & !trkd. The NORs are small and
* buffered: SHARE drives 8 x m=8 share switches (about 130 fF), so a buf_8 gives it a 0.15 ns edge
* and the sharing is done (tau 60 ps) long before LATCH; TRK and TRKB drive about 30 fF each.
xtrk trkab SHARE VSS VSS VDD VDD trkn sky130_fd_sc_hd__nor2_1
xtrb1 trkn VSS VSS VDD VDD TRK sky130_fd_sc_hd__buf_4
xtd  TRK VSS VSS VDD VDD trkd sky130_fd_sc_hd__dlygate4sd1_1
xsh  trka trkd VSS VSS VDD VDD shn sky130_fd_sc_hd__nor2_1
xshb shn VSS VSS VDD VDD SHARE sky130_fd_sc_hd__buf_12
xtrb TRK VSS VSS VDD VDD TRKB sky130_fd_sc_hd__inv_4
* comparator phase: rises about 1 ns after SHARE (four dlygate4sd1: 1.0 ns at tt, 1.3 ns at
* slow_hot), once the bottom plates have reached VCMO and the top plates are still; with two
* (0.45 ns at tt) the comparators fired while the charge was still moving and took decisions
* against inputs of -8 mV (doc/failures.md, F-15). Falls with SHARE. buf_8: seven comparators.
xd1  SHARE VSS VSS VDD VDD shd1 sky130_fd_sc_hd__dlygate4sd1_1
xd2  shd1 VSS VSS VDD VDD shd2 sky130_fd_sc_hd__dlygate4sd1_1
xd3  shd2 VSS VSS VDD VDD shd3 sky130_fd_sc_hd__dlygate4sd1_1
xd4  shd3 VSS VSS VDD VDD shd4 sky130_fd_sc_hd__dlygate4sd1_1
xlat SHARE shd4 VSS VSS VDD VDD latn sky130_fd_sc_hd__and2_1
xlab latn VSS VSS VDD VDD LATCH sky130_fd_sc_hd__buf_8
* complements for the bootstrapped switches' ENB
xi1  p1i  VSS VSS VDD VDD P1B  sky130_fd_sc_hd__inv_2
xi2  p1di VSS VSS VDD VDD P1DB sky130_fd_sc_hd__inv_2
xi3  p2i  VSS VSS VDD VDD P2B  sky130_fd_sc_hd__inv_2
xi4  p2di VSS VSS VDD VDD P2DB sky130_fd_sc_hd__inv_2
* estimated wire loads of the phase nets that run across the quantizer
cw1 TOP VSS 10f
cw2 TRK VSS 10f
cw3 SHARE VSS 10f
cw4 LATCH VSS 15f
.ends clkgen
