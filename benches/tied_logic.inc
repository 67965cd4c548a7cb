* The calibration logic's outputs after CAL_DONE, for the sine and dc decks (included after
* common_top.inc), and the instance of ambrez that they drive.
* The calibration logic's outputs once calibration has ended, in a circuit with no mismatch: every
* code 8 (TRIM bit 3 high), CAL and HALF low. RST_INT is high for the first t_rst (the integrators
* start from their reset states, as after CAL_DONE). The logic itself is simulated in the cal bench.
Vrst rst0 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst+0.2n} 0)
Rrst rst0 rsts 200
xrb rsts 0 0 vdd vdd rsti sky130_fd_sc_hd__buf_2
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
xamb vdd 0 inp inn vrefp vrefn vcmo vcmi ibias p1 p1d p2 p2d lo lo rsti
+ lo lo lo hi lo lo lo hi lo lo lo hi lo lo lo hi lo lo lo hi lo lo lo hi lo lo lo hi
+ d0 d1 d2 d3 d4 d5 d6 ambrez
