// ambrez_model: the real-number model of the modulator, one sampling instant per clock edge
// (a half period of the 10 MHz phases, fs = 20 MS/s). It is the plan's loop (architecture,
// section 1) with the non-idealities of its blocks (architecture, section 3), each a parameter
// that benches/model.py measures at a corner and writes to a parameter file (model/run_model.py).
//
// Signals are in units of VR = VREFP - VREFN (full scale +-1), as in meas/loop.py; voltages at
// the comparators and the OTAs' swing, slew and noise are in volts. At each instant n:
//
//   v_k[n]  = a_k VR (wx_k x[n] + wu1_k u1[n] + wu2_k u2[n] - wth_k) + os_k + noise    adder k, comparator k
//   d_k[n]  = v_k[n] > 0,  code[n] = sum_k d_k[n],  s_k = +1 if d_k else -1           thermometer code
//   u1[n+1] = settle(u1[n] -> alpha1 u1[n] + sum_k g1_k (x[n] + e1[n] - s_k))      int1: path A's units on even n,
//                                                                                  path B's on odd n
//   u2[n+1] = settle(u2[n] -> alpha2 q[n-1] + g2 u1[n] + e2[n])                    res2: q is Ci_b's state on even n
//                                                                                  (path A's Cr), Ci_a's on odd n
// and both OTA outputs clip at their measured swing; e1, e2 and the comparators' noise are seeded
// normal draws. With every non-ideality off (infinite gain, matched units, no settling limit, no
// noise or offset) this is meas/loop.py's loop, u1[n+1] = u1[n] + x[n] - y[n],
// u2[n+1] = u2[n-1] + u1[n], v = x + u1 + u2 (the same codes, to rounding: tests/test_model.py).
// "Even n" counts from the reset; the dc deck's records can start on an odd instant (first_b).
//
// Parameters: read from the file named by +params=FILE, one "name index value" a line ('#' lines
// are comments). Every name below must be present once; a missing, unknown or repeated name stops
// the run ($fatal), so a model never runs on a default it was not given.
`timescale 1ns / 1ps

// a standard normal draw to 1e-6 ($dist_normal draws integers), from a seed variable
`define GAUSS(seed) ($dist_normal(seed, 0, 1000000) / 1.0e6)

module ambrez_model (
    input  logic       clk,      // one rising edge a sampling instant
    input  logic       rst,      // synchronous: zero states; the next instant is path A's (n even),
    input  logic       first_b,  //   or path B's when first_b is high at reset
    input  real        x,        // the input at this instant, units of VR (differential / VR)
    output logic [6:0] d,        // comparator k's decision: the thermometer code (DOUT)
    output int         code      // number of comparators high, 0..7
);
  // ---------------------------------------------------------------- parameters (the file's names)
  // levels and timing (architecture, sections 1 and 4)
  real vr;                 // VREFP - VREFN (V)
  real t_settle;           // time an OTA has to settle in its half period (s)
  // int1: double-sampled integrator (architecture, sections 1 and 3). Each path's seven units are
  // its sampling capacitors and its 3-bit DAC: unit k takes comparator k's decision.
  real cs_a[0:6];          // path A's units (F), each its own value (mismatch draws)
  real cs_b[0:6];          // path B's units (F): a path mismatch is their ratio to path A's
  real ci1;                // integrating capacitor Ci (F)
  real cp1;                // summing-node parasitic (F), from the measured feedback factor
  real a1;                 // OTA DC gain in int1 (V/V)
  real tau1;               // closed-loop settling time constant, 1 / (2 pi f_loop) (s)
  real sr1;                // slew rate of the differential output (V/s)
  real swing1;             // differential output clips at +-swing1 (V)
  real noise1;             // input-referred thermal noise a sample, differential (V rms)
  // res2: double-sampled resonator, integrator at half rate with Ci_a on P1, Ci_b on P2
  real cr_a, cr_b;         // sampling capacitors of paths A and B (F)
  real ci_a, ci_b;         // integrating capacitors (F)
  real cp2, a2, tau2, sr2, swing2;
  real noise2;             // thermal noise at its output a sample, differential (V rms)
  // adders and comparators (architecture, section 3): attenuation a_k and weights
  real atten[0:6];         // a_k: the x branch's charge share at comparator k's input
  real wx[0:6], wu1[0:6], wu2[0:6];   // branch weights relative to the nominal x branch
  real wth[0:6];           // threshold (units of VR): (k - 3) 2/7 nominally
  real os[0:6];            // residual offset after calibration, at the comparator's input (V)
  real ncmp;               // noise at a comparator's input a decision (V rms)
  // fixed seeds of the noise draws
  integer seed1, seed2, seedc;

  // ---------------------------------------------------------------- state
  real    u1, u2;          // int1's and res2's outputs at this instant (units of VR)
  real    qa, qb;          // res2: the states held on Ci_a and Ci_b (units of VR)
  logic   path_b;          // this instant's transfers are path B's (int1's units, res2's Cr_b into Ci_a)
  longint n;               // instants since reset
  integer clipped1, clipped2;   // instants at which an OTA clipped (overload shows here)

  // ---------------------------------------------------------------- parameter file
  // Lines "name index value": index 0..6 for the per-unit and per-adder figures, -1 for the others.
  // 20 scalars, two paths of 7 units, six figures for each of the 7 adders, 3 seeds.
  localparam int NPAR = 20 + 2 * 7 + 6 * 7 + 3;
  bit seen[0:31][0:7];     // [figure][index + 1]: each given once

  task automatic set_param(input string name, input int k, input real value);
    int id;
    bit indexed;
    // per-unit and per-adder figures (index 0..6)
    indexed = 1;
    if      (name == "cs_a")  begin id = 0; cs_a[k] = value; end
    else if (name == "cs_b")  begin id = 1; cs_b[k] = value; end
    else if (name == "atten") begin id = 2; atten[k] = value; end
    else if (name == "wx")    begin id = 3; wx[k] = value; end
    else if (name == "wu1")   begin id = 4; wu1[k] = value; end
    else if (name == "wu2")   begin id = 5; wu2[k] = value; end
    else if (name == "wth")   begin id = 6; wth[k] = value; end
    else if (name == "os")    begin id = 7; os[k] = value; end
    else indexed = 0;
    if (indexed && !(k >= 0 && k <= 6)) $fatal(1, "ambrez_model: %0s needs an index 0..6, not %0d", name, k);
    if (!indexed && k != -1) $fatal(1, "ambrez_model: %0s takes no index (-1), not %0d", name, k);
    // the others (index -1)
    if (!indexed) begin
      if      (name == "vr")       begin id = 8; vr = value; end
      else if (name == "t_settle") begin id = 9; t_settle = value; end
      else if (name == "ci1")      begin id = 10; ci1 = value; end
      else if (name == "cp1")      begin id = 11; cp1 = value; end
      else if (name == "a1")       begin id = 12; a1 = value; end
      else if (name == "tau1")     begin id = 13; tau1 = value; end
      else if (name == "sr1")      begin id = 14; sr1 = value; end
      else if (name == "swing1")   begin id = 15; swing1 = value; end
      else if (name == "noise1")   begin id = 16; noise1 = value; end
      else if (name == "cr_a")     begin id = 17; cr_a = value; end
      else if (name == "cr_b")     begin id = 18; cr_b = value; end
      else if (name == "ci_a")     begin id = 19; ci_a = value; end
      else if (name == "ci_b")     begin id = 20; ci_b = value; end
      else if (name == "cp2")      begin id = 21; cp2 = value; end
      else if (name == "a2")       begin id = 22; a2 = value; end
      else if (name == "tau2")     begin id = 23; tau2 = value; end
      else if (name == "sr2")      begin id = 24; sr2 = value; end
      else if (name == "swing2")   begin id = 25; swing2 = value; end
      else if (name == "noise2")   begin id = 26; noise2 = value; end
      else if (name == "ncmp")     begin id = 27; ncmp = value; end
      else if (name == "seed1")    begin id = 28; seed1 = $rtoi(value); end
      else if (name == "seed2")    begin id = 29; seed2 = $rtoi(value); end
      else if (name == "seedc")    begin id = 30; seedc = $rtoi(value); end
      else $fatal(1, "ambrez_model: unknown parameter '%0s'", name);
    end
    if (seen[id][k + 1]) $fatal(1, "ambrez_model: parameter %0s %0d is given twice", name, k);
    seen[id][k + 1] = 1'b1;
  endtask

  initial begin : load
    string file, name, line;
    integer fd, got, k;
    real value;
    int count;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "ambrez_model: no +params=FILE");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "ambrez_model: cannot open the parameter file %0s", file);
    count = 0;
    while (!$feof(fd)) begin
      line = "";
      got = $fgets(line, fd);
      if (got == 0) break;
      if (line.len() < 2 || line[0] == "#") continue;
      got = $sscanf(line, "%s %d %f", name, k, value);
      if (got != 3) $fatal(1, "ambrez_model: garbled parameter line '%0s'", line);
      set_param(name, k, value);
      count++;
    end
    $fclose(fd);
    if (count != NPAR)
      $fatal(1, "ambrez_model: %0d parameters in %0s, %0d wanted", count, file, NPAR);
    // the settling model needs positive figures: zero is no setting
    if (!(vr > 0 && t_settle > 0 && ci1 > 0 && ci_a > 0 && ci_b > 0 && a1 > 0 && a2 > 0
          && tau1 > 0 && tau2 > 0 && sr1 > 0 && sr2 > 0 && swing1 > 0 && swing2 > 0))
      $fatal(1, "ambrez_model: a capacitor, gain, time constant, slew rate or swing is not positive");
    if (cp1 < 0 || cp2 < 0 || noise1 < 0 || noise2 < 0 || ncmp < 0)
      $fatal(1, "ambrez_model: a parasitic or a noise figure is negative");
  end

  // ---------------------------------------------------------------- one transfer of an SC integrator
  // Incomplete settling (P. Malcovati et al., "Behavioral modeling of switched-capacitor sigma-delta
  // modulators", IEEE TCAS-I, 2003, section on the integrator's settling): the output starts at v0
  // and heads for the target; it slews at sr while the linear response would be faster than sr,
  // then settles with the loop's time constant tau, for a time t. Volts.
  function automatic real settle(input real v0, input real target, input real tau, input real sr,
                                 input real t);
    real step, mag, dir, t0;
    step = target - v0;
    mag  = step < 0 ? -step : step;
    dir  = step < 0 ? -1.0 : 1.0;
    if (mag <= sr * tau) return target - step * $exp(-t / tau);       // linear settling
    t0 = mag / sr - tau;                                               // slewing lasts t0
    if (t <= t0) return v0 + dir * sr * t;
    return target - dir * sr * tau * $exp(-(t - t0) / tau);
  endfunction

  function automatic real clip(input real v, input real limit);
    return v > limit ? limit : (v < -limit ? -limit : v);
  endfunction

  // ---------------------------------------------------------------- the loop, one instant an edge
  always @(posedge clk) begin : instant
    real vk, xs, dcap, cs_path, alpha, g, target1, target2, ci, cr, q, sk, v1, v2;
    logic [6:0] dk;
    int c;
    if (rst) begin
      u1 = 0.0; u2 = 0.0; qa = 0.0; qb = 0.0;
      path_b = first_b; n = 0;
      clipped1 = 0; clipped2 = 0;
      d <= '0;
      code <= 0;
    end else begin
      // adders and comparators (section 1: v = x + u1 + u2; section 3: adder k subtracts
      // threshold k with its reference caps and attenuates by a_k; its comparator adds its
      // residual offset after calibration and its noise)
      c = 0;
      for (int k = 0; k < 7; k++) begin
        vk = atten[k] * vr * (wx[k] * x + wu1[k] * u1 + wu2[k] * u2 - wth[k]) + os[k]
             + ncmp * `GAUSS(seedc);
        dk[k] = vk > 0.0;
        c += dk[k];
      end

      // int1 (section 1: u1 = I(z)(x - y); section 3: the path's units sample x, then their bottom
      // plates go to VREFP or VREFN by D, the 3-bit DAC). Charge at the summing node with the
      // OTA's finite gain A (virtual ground at -u/A) and the node's parasitic Cp gives
      //   u1' = alpha u1 + sum_k g_k (x - s_k),  D = Ci (1 + 1/A) + (Cs + Cp)/A,
      //   alpha = (Ci (1 + 1/A) + Cp/A) / D,     g_k = Cs_k / D,
      // with the input's thermal noise (kT/C and OTA, an estimate) on the sampled x.
      xs = x + noise1 / vr * `GAUSS(seed1);
      cs_path = 0.0;
      for (int k = 0; k < 7; k++) cs_path += path_b ? cs_b[k] : cs_a[k];
      dcap  = ci1 * (1.0 + 1.0 / a1) + (cs_path + cp1) / a1;
      alpha = (ci1 * (1.0 + 1.0 / a1) + cp1 / a1) / dcap;
      target1 = alpha * u1;
      for (int k = 0; k < 7; k++) begin
        sk = dk[k] ? 1.0 : -1.0;
        target1 += (path_b ? cs_b[k] : cs_a[k]) / dcap * (xs - sk);
      end

      // res2 (section 1: u2 = R(z) u1, R = z^-1 / (1 - z^-2)): path A samples u1 at its instant and
      // dumps it into Ci_b, which the output shows at the next instant; path B's Cr into Ci_a
      // likewise. The OTA's output moves from the other capacitor's state to this one's. Its
      // thermal noise (kT/C, an estimate) is added at its output.
      ci = path_b ? ci_a : ci_b;
      cr = path_b ? cr_b : cr_a;
      q  = path_b ? qa : qb;
      dcap  = ci * (1.0 + 1.0 / a2) + (cr + cp2) / a2;
      alpha = (ci * (1.0 + 1.0 / a2) + cp2 / a2) / dcap;
      g     = cr / dcap;
      target2 = alpha * q + g * u1 + noise2 / vr * `GAUSS(seed2);

      // both OTAs settle within the half period and clip at their swing (section 1: the model clips
      // the OTAs at their measured swing, so that overload and its recovery are modelled)
      v1 = settle(u1 * vr, target1 * vr, tau1, sr1, t_settle);
      v2 = settle(u2 * vr, target2 * vr, tau2, sr2, t_settle);
      if (v1 > swing1 || v1 < -swing1) clipped1++;
      if (v2 > swing2 || v2 < -swing2) clipped2++;
      u1 = clip(v1, swing1) / vr;
      u2 = clip(v2, swing2) / vr;
      if (path_b) qa = u2; else qb = u2;

      d <= dk;
      code <= c;
      path_b = ~path_b;
      n++;
    end
  end
endmodule
