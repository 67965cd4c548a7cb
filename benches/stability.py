#!/usr/bin/env python3
"""stability: loop gain of the first integrator's and the resonator's ota_fc in their integrating
phase, differential and common mode, in the IP's own cells (review of the first cut, FC-6): int1 as
xschem netlists it ($SIGNOFF_NETLIST), res2 from spice/res2.spice, with bias_casc, ota_fc and cmfb_sc
as they are, int1 driving res2 as in ambrez.

What this bench inserts, and nothing else. Each of the two cells is copied as text (int1 -> int1_lg,
res2 -> res2_lg) with one change: the OTA instance's two output pins (xota ... OUTP OUTN ...) are
renamed YP YN, and YP YN and the cell's summing nodes SUMP SUMN and CMFB node cmfb are added to the
copy's port list. Every device of the cell stays as built, on the same nets. The deck then joins YP to
OUTP and YN to OUTN through a 0 V source each (the loop break: voltage injection), with a 0 A source
into each Y node (current injection), and holds the operating point with a battery across each
integrating capacitor and each CMFB sense capacitor (below).

Method (as the first cut's deck). Two .ac runs per loop and mode: series voltage injection
(Tv = -vy/vx) and shunt current injection into y (Ti = -i_driver/i_load); the loop gain is
T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's double injection, which Tian's method reproduces exactly
for a single loop). Differential mode injects +1 on P and -1 on N; common mode +1 on both, so the CM run
holds the whole CM loop (sense caps -> CMFB node -> folding sinks -> outputs). Each loop is injected
in runs of its own.

Operating point. In the integrating phase the OTA inputs and the CMFB node see capacitors and gates
only. The deck first runs 3 us of transient with every phase running (pulse sources through 200 ohm
into kit standard cells, as clkgen gives them; LATCH 1.5 ns after each sampling instant to 0.5 ns
after the next P1D/P2D rises), RST high for the first 1 us, x = 0 and the code running 3, 4, 4, 3 (so
u1 and u2 stay bounded), and reads at the end of a P1 phase (3.045 us) the voltage across each integrating
capacitor (OUTP - SUMN, OUTN - SUMP) and each CMFB sense capacitor (OUT - cmfb). For the .ac it puts
each as a DC source in series with 1 Gohm across that capacitor: at DC this reproduces the
transient's state (the battery is the cap's charge); above a few kHz the 1 Gohm is invisible beside
the caps it bridges (350 fF: 0.45 kHz), and the unity-gain frequencies are tens of MHz. The .ac's DC
values freeze the P1 state: PH1, PH1D high, PH2, PH2D low, LATCH low, RST low: int1's path B and
res2's path B transfer, with int1's DAC rails on VREFP/VREFN (code 4), res2's Ci_a in the loop.

Loads: res2 on int1 (its own cell); the seven adders' u1 and u2 branches, not simulated here, as an
estimate with kit devices: a W=2 tracking switch into 7 x 20 fF of MIM and 10 fF of wire a side.

Prints pm_int_deg, pm_res_deg, pm_cm_deg (the worse CM loop), and the unity-gain frequencies, the
OTA's DC gain and the transient's CMs. Exits non-zero when ngspice fails or a figure is missing.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STDCELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def fail(msg):
    print("stability: " + msg, file=sys.stderr)
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if not v:
        fail("%s is not set: run this bench through signoff" % name)
    return v


def subckt(text, name):
    """the text of .subckt NAME ... .ends (xschem writes **.subckt / **.ends for the top cell)"""
    m = re.search(r"^\**\.subckt %s\b.*?^\**\.ends\b[^\n]*" % name, text, re.S | re.M | re.I)
    if not m:
        fail("no subcircuit %s" % name)
    return m.group(0)


def probe_copy(body, name, new):
    """copy of subcircuit NAME as NEW: the OTA's output pins renamed YP YN; YP YN SUMP SUMN cmfb added
    as ports. Every device line is kept as it is, except the OTA instance's two output nodes."""
    body = body.replace("\n+", " ")
    lines = body.split("\n")
    out = []
    found = 0
    for ln in lines:
        s = ln.strip()
        if re.match(r"^\**\.subckt\s", s, re.I):
            out.append(re.sub(r"^\**\.subckt\s+%s\b" % name, ".subckt %s" % new, s, flags=re.I) + " YP YN SUMP SUMN cmfb")
        elif re.match(r"^\**\.ends", s, re.I):
            out.append(".ends %s" % new)
        elif s.lower().startswith("xota ") and s.split()[-1].lower() == "ota_fc":
            t = s.split()
            # ota_fc ports: INP INN OUTP OUTN CMFB VB1..VB4 VDD VSS
            if t[3].upper() != "OUTP" or t[4].upper() != "OUTN":
                fail("%s: the OTA's output pins are not OUTP OUTN" % name)
            t[3], t[4] = "YP", "YN"
            out.append(" ".join(t))
            found += 1
        else:
            out.append(s)
    if found != 1:
        fail("%s: %d OTA instances found, not 1" % (name, found))
    return "\n".join(out) + "\n"


def stdcells(have, used, rundir):
    """the kit's standard cells that this deck uses and the cells' netlist does not define, copied
    out of the kit's library (parsing the whole library costs seconds a run)"""
    lib = os.path.expandvars(STDCELLS)
    if not os.path.isfile(lib):
        fail("missing the kit's standard cells %s" % lib)
    need = {u for u in used if not re.search(r"^\.subckt %s\b" % u, have, re.M | re.I)}
    out = []
    for m in re.finditer(r"^\.subckt (sky130_fd_sc_hd__\w+) .*?^\.ends", open(lib).read(), re.S | re.M | re.I):
        if m.group(1) in need:
            out.append(m.group(0))
            need.discard(m.group(1))
    if need:
        fail("standard cells not in the kit's library: %s" % " ".join(sorted(need)))
    path = os.path.join(rundir, "stdcells.spice")
    open(path, "w").write("* from %s\n" % lib + "\n".join(out) + "\n")
    return path


def acruns():
    """the eight .ac runs, each from a reset circuit with the batteries set and one injection on"""
    out = []
    for k in (1, 2):
        for src, phase_n in (("vx", 180), ("ii", 180), ("vx", 0), ("ii", 0)):
            out += ["reset"]
            out += ["alter vbat%s%d dc = $b_%s%d" % (b, j, b, j) for j in (1, 2) for b in ("ip", "in", "cp", "cn")]
            out += ["alter @%sp%d[acmag] = 1" % (src, k), "alter @%sn%d[acmag] = 1" % (src, k),
                    "alter @%sn%d[acphase] = %d" % (src, k, phase_n), "ac dec 40 1k 3g"]
    return "\n".join(out)


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    rundir = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    cells = open(netlist).read()
    res2_text = open(os.path.join(ROOT, "spice", "res2.spice")).read()
    int1_lg = probe_copy(subckt(cells, "int1"), "int1", "int1_lg")
    res2_lg = probe_copy(subckt(res2_text, "res2"), "res2", "res2_lg")
    with open(os.path.join(rundir, "probe_cells.spice"), "w") as f:
        f.write("* int1 and res2 with the loop-gain break brought out (benches/stability.py)\n")
        f.write(int1_lg + res2_lg)
    used = set(re.findall(r"sky130_fd_sc_hd__\w+", DECK + res2_text))
    std = stdcells(cells, used, rundir)
    deck = DECK.format(uload=os.path.join(str(ROOT), 'benches', 'u_loads.inc'), header=header, netlist=netlist, std=std, probes=os.path.join(rundir, "probe_cells.spice"),
                       acruns=acruns(), vdd="{vdd}")
    path = os.path.join(rundir, "stability_run.sp")
    open(path, "w").write(deck)
    r = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=rundir)
    open(os.path.join(rundir, "stability_run.log"), "w").write(r.stdout + r.stderr)
    figs = dict(re.findall(r"^(\w+) = (\S+)\s*$", r.stdout, re.M))
    need = ["pm_int_deg", "pm_res_deg", "pm_cm_deg"]
    if r.returncode != 0 or any(k not in figs for k in need):
        fail("ngspice failed or a figure is missing; see %s" % os.path.join(rundir, "stability_run.log"))
    for k, v in figs.items():
        try:
            float(v)
        except ValueError:
            fail("figure %s is not a number: %s" % (k, v))
        print("%s = %s" % (k, v))


DECK = r"""* stability: loop gains of int1's and res2's OTAs in the IP's own cells (benches/stability.py)
.include {header}
.include {netlist}
.include {std}
.include {probes}
vdd vdd 0 {{vdd}}
vcmi vcmi0 0 0.4
rcmi vcmi0 vcmi 10
vcmo vcmo0 0 0.6
rcmo vcmo0 vcmo 10
vrefp vrefp0 0 1.2
rrefp vrefp0 vrefp 10
vrefn vrefn0 0 0.6
rrefn vrefn0 vrefn 10
ib vdd ibias 10u
xb ibias vb1 vb2 vb3 vb4 vbref vdd 0 bias_casc
* input x = 0 at VCM, through 100 ohm a side
vx xs 0 0.9
rxp xs inp 100
rxn xs inn 100
* phases: the dc values are the frozen P1 state for the .ac; the pulses run in the transient
vp1 p1s 0 dc {{vdd}} pulse(0 {{vdd}} 0n 0.2n 0.2n 45.8n 100n)
vp1d p1ds 0 dc {{vdd}} pulse(0 {{vdd}} 1n 0.2n 0.2n 45.8n 100n)
vp2 p2s 0 dc 0 pulse(0 {{vdd}} 50n 0.2n 0.2n 45.8n 100n)
vp2d p2ds 0 dc 0 pulse(0 {{vdd}} 51n 0.2n 0.2n 45.8n 100n)
vlat lats 0 dc 0 pulse(0 {{vdd}} 48.5n 0.2n 0.2n 2.8n 50n)
rp1 p1s p1r 200
rp1d p1ds p1dr 200
rp2 p2s p2r 200
rp2d p2ds p2dr 200
rlat lats latr 200
xbp1 p1r 0 0 vdd vdd ph1 sky130_fd_sc_hd__buf_4
xbp1d p1dr 0 0 vdd vdd ph1d sky130_fd_sc_hd__buf_4
xbp2 p2r 0 0 vdd vdd ph2 sky130_fd_sc_hd__buf_4
xbp2d p2dr 0 0 vdd vdd ph2d sky130_fd_sc_hd__buf_4
xip1d p1dr 0 0 vdd vdd ph1db sky130_fd_sc_hd__inv_2
xip2d p2dr 0 0 vdd vdd ph2db sky130_fd_sc_hd__inv_2
xblat latr 0 0 vdd vdd latch sky130_fd_sc_hd__buf_4
* RST high for the first 1 us of the transient (low in the .ac); the code runs 3, 4, 4, 3 from the
* release on (D3 changes 2 ns after a sampling instant, while LATCH is high), so u1 = +1, 0, -1, 0 (VR/7)
* has zero mean on each path's samples and res2, integrating them with no quantizer around it, stays
* bounded; code 4 in the .ac
vrst rsts 0 dc 0 pulse({{vdd}} 0 1u 0.2n 0.2n 10u 20u)
rrst rsts rstr 200
xbrst rstr 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
vd3 d3s 0 dc {{vdd}} pulse(0 {{vdd}} 49n 0.2n 0.2n 99.8n 200n)
rd3 d3s d3r 200
xbd3 d3r 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
* ================================================================ first integrator (int1 as built)
xi1 inp inn vrefp vrefn vcmi vcmo lo lo lo d3 hi hi hi ph1 ph1d ph2 ph2d ph1db ph2db latch rst
+ vb1 vb2 vb3 vb4 vbref vdd 0 u1p u1n yp1 yn1 sump1 sumn1 cmfb1 int1_lg
vxp1 u1p yp1 dc 0 ac 0
vxn1 u1n yn1 dc 0 ac 0
iip1 0 yp1 dc 0 ac 0
iin1 0 yn1 dc 0 ac 0
* operating-point holders: batteries across Ci (OUTP - SUMN, OUTN - SUMP) and the CMFB sense caps
vbatip1 u1p hip1 dc 0.2
rbatip1 hip1 sumn1 1g
vbatin1 u1n hin1 dc 0.2
rbatin1 hin1 sump1 1g
vbatcp1 u1p hcp1 dc -0.12
rbatcp1 hcp1 cmfb1 1g
vbatcn1 u1n hcn1 dc -0.12
rbatcn1 hcn1 cmfb1 1g
* ================================================================ resonator (res2 as built)
xr2 u1p u1n vcmi vcmo ph1 ph1d ph2 ph2d rst vb1 vb2 vb3 vb4 vbref u2p u2n vdd 0 yp2 yn2 sump2 sumn2 cmfb2 res2_lg
vxp2 u2p yp2 dc 0 ac 0
vxn2 u2n yn2 dc 0 ac 0
iip2 0 yp2 dc 0 ac 0
iin2 0 yn2 dc 0 ac 0
* batteries across Ci_a (in the loop in the P1 state, through its select switches) and the sense caps
vbatip2 u2p hip2 dc 0.2
rbatip2 hip2 sumn2 1g
vbatin2 u2n hin2 dc 0.2
rbatin2 hin2 sump2 1g
vbatcp2 u2p hcp2 dc -0.12
rbatcp2 hcp2 cmfb2 1g
vbatcn2 u2n hcn2 dc -0.12
rbatcn2 hcn2 cmfb2 1g
* ================================================================ the adders' u1 and u2 branches (estimate)
* per side: adder_sw's W=2 tracking switch (gate high in the P1 state) into the seven adders' 20 fF
* caps (7 x 20 fF, kit MIM) whose far plates sit at VCMI, and 10 fF of wire
.include {uload}
.options klu
* In the frozen P1 state path A's bootstrapped switches are on, and their boosted nodes (Cb's top plate
* CT, the gate G) have no DC path; these initial guesses (about the input plus 0.85 VDD) let the .ac's
* operating point converge. They add no element and are released once the solution is found.
.nodeset v(xi1.xsap.ct)=2.4 v(xi1.xsan.ct)=2.4 v(xi1.gap)=2.4 v(xi1.gan)=2.4 v(xi1.wap)=0.9 v(xi1.wan)=0.9
+ v(xi1.xsap.np)=0.9 v(xi1.xsan.np)=0.9
.control
set num_threads=1
* ---- 1. transient: the settled charge state at the end of a P1 phase
save u1p u1n u2p u2n sump1 sumn1 sump2 sumn2 cmfb1 cmfb2 vbref
tran 0.5n 3.045u
let n = length(time) - 1
let t_ip1 = v(u1p)[n] - v(sumn1)[n]
let t_in1 = v(u1n)[n] - v(sump1)[n]
let t_cp1 = v(u1p)[n] - v(cmfb1)[n]
let t_cn1 = v(u1n)[n] - v(cmfb1)[n]
let t_ip2 = v(u2p)[n] - v(sumn2)[n]
let t_in2 = v(u2n)[n] - v(sump2)[n]
let t_cp2 = v(u2p)[n] - v(cmfb2)[n]
let t_cn2 = v(u2n)[n] - v(cmfb2)[n]
let vocm_int = (v(u1p)[n] + v(u1n)[n])/2
let vocm_res = (v(u2p)[n] + v(u2n)[n])/2
let vicm_int = (v(sump1)[n] + v(sumn1)[n])/2
let vicm_res = (v(sump2)[n] + v(sumn2)[n])/2
* the batteries' values as variables: each .ac below starts from `reset`, which undoes every alter
* (without it, the second .ac's operating point failed: every node nan)
set b_ip1 = "$&t_ip1"
set b_in1 = "$&t_in1"
set b_cp1 = "$&t_cp1"
set b_cn1 = "$&t_cn1"
set b_ip2 = "$&t_ip2"
set b_in2 = "$&t_in2"
set b_cp2 = "$&t_cp2"
set b_cn2 = "$&t_cn2"
echo "tran_vocm_int = $&vocm_int"
echo "tran_vocm_res = $&vocm_res"
echo "tran_vicm_int = $&vicm_int"
echo "tran_vicm_res = $&vicm_res"
echo "bat_ci_int = $&t_ip1"
echo "bat_cs_int = $&t_cp1"
destroy all
* ---- 2. eight .ac runs: for each loop (1 int1, 2 res2), DM voltage, DM current, CM voltage, CM current
{acruns}
* ---- 3. loop gains. x side: u*, y side: y*; i(vx) flows from x into the source, so the current
* into the load (from y to x) is -i(vx); in the current runs i_driver = i_load - i_inj.
* plots ac1..ac4: int1 DM v, DM i, CM v, CM i; ac5..ac8: res2
setplot ac8
let tv_dm1 = -(ac1.v(yp1) - ac1.v(yn1)) / (ac1.v(u1p) - ac1.v(u1n))
let il_dm1 = -(ac2.i(vxp1) - ac2.i(vxn1))
let ti_dm1 = -(il_dm1 - 2) / il_dm1
let t_dm1 = (tv_dm1*ti_dm1 - 1) / (tv_dm1 + ti_dm1 + 2)
let tv_cm1 = -(ac3.v(yp1) + ac3.v(yn1)) / (ac3.v(u1p) + ac3.v(u1n))
let il_cm1 = -(ac4.i(vxp1) + ac4.i(vxn1))
let ti_cm1 = -(il_cm1 - 2) / il_cm1
let t_cm1 = (tv_cm1*ti_cm1 - 1) / (tv_cm1 + ti_cm1 + 2)
let tv_dm2 = -(ac5.v(yp2) - ac5.v(yn2)) / (ac5.v(u2p) - ac5.v(u2n))
let il_dm2 = -(ac6.i(vxp2) - ac6.i(vxn2))
let ti_dm2 = -(il_dm2 - 2) / il_dm2
let t_dm2 = (tv_dm2*ti_dm2 - 1) / (tv_dm2 + ti_dm2 + 2)
let tv_cm2 = -(ac7.v(yp2) + ac7.v(yn2)) / (ac7.v(u2p) + ac7.v(u2n))
let il_cm2 = -(ac8.i(vxp2) + ac8.i(vxn2))
let ti_cm2 = -(il_cm2 - 2) / il_cm2
let t_cm2 = (tv_cm2*ti_cm2 - 1) / (tv_cm2 + ti_cm2 + 2)
let a_ota = (ac1.v(yp1) - ac1.v(yn1)) / (ac1.v(sump1) - ac1.v(sumn1))
let db_int = db(t_dm1)
let db_res = db(t_dm2)
let db_cm1 = db(t_cm1)
let db_cm2 = db(t_cm2)
let ph_int = 180/pi*cph(t_dm1)
let ph_res = 180/pi*cph(t_dm2)
let ph_cm1 = 180/pi*cph(t_cm1)
let ph_cm2 = 180/pi*cph(t_cm2)
let db_a = db(a_ota)
meas ac dc_gain_db find db_a at=1k
meas ac t0_int_db find db_int at=1k
meas ac ugb_int when db_int=0
meas ac ph_ugb_int find ph_int when db_int=0
meas ac ugb_res when db_res=0
meas ac ph_ugb_res find ph_res when db_res=0
meas ac ugb_cm_int when db_cm1=0
meas ac ph_ugb_cm_int find ph_cm1 when db_cm1=0
meas ac ugb_cm_res when db_cm2=0
meas ac ph_ugb_cm_res find ph_cm2 when db_cm2=0
meas ac ph0_int find ph_int at=100k
meas ac ph0_res find ph_res at=100k
meas ac ph0_cm1 find ph_cm1 at=100k
meas ac ph0_cm2 find ph_cm2 at=100k
* the loop gain is positive (negative feedback) well inside the loop's band: its phase there
* names the branch of the unwrapped phase, a multiple of 360 degrees
let pm_int_deg = 180 + ph_ugb_int - 360*floor((ph0_int + 180)/360)
let pm_res_deg = 180 + ph_ugb_res - 360*floor((ph0_res + 180)/360)
let pm_cm_int = 180 + ph_ugb_cm_int - 360*floor((ph0_cm1 + 180)/360)
let pm_cm_res = 180 + ph_ugb_cm_res - 360*floor((ph0_cm2 + 180)/360)
let pm_cm_deg = pm_cm_int
if pm_cm_res < pm_cm_int
  let pm_cm_deg = pm_cm_res
end
let ugb_int_mhz = ugb_int/1e6
let ugb_res_mhz = ugb_res/1e6
let ugb_cm_int_mhz = ugb_cm_int/1e6
let ugb_cm_res_mhz = ugb_cm_res/1e6
echo "pm_int_deg = $&pm_int_deg"
echo "pm_res_deg = $&pm_res_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "pm_cm_int_deg = $&pm_cm_int"
echo "pm_cm_res_deg = $&pm_cm_res"
echo "ugb_int_mhz = $&ugb_int_mhz"
echo "ugb_res_mhz = $&ugb_res_mhz"
echo "ugb_cm_int_mhz = $&ugb_cm_int_mhz"
echo "ugb_cm_res_mhz = $&ugb_cm_res_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "t0_int_db = $&t0_int_db"
quit
.endc
.end
"""

if __name__ == "__main__":
    main()
