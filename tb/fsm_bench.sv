// fsm_bench: self-checking bench of ambrez_cal (Icarus).
//
// Seven comparator models with known offsets, a known trim step s and seeded Gaussian noise
// decide at the end of P1 (47 ns) and of P2 (97 ns) of each 100 ns period with the trim code
// and HALF that the logic drives at that moment:
//     trip point = Vos - (code - 8 - HALF/2) * s,   OUTP = (noise > trip point)
// i.e. with the inputs shorted OUTP is high when the trip point is below zero. CLK rises 75 ns
// into each period, as at the top level, so it samples the decision made at 47 ns; the two
// flip-flops between CMP and the search are the logic's own.
//
// Checks for each case:
//   - outputs during reset: CAL, HALF, RST_INT high, CAL_DONE low, every code 8;
//   - cycles: CAL_DONE rises at the 30th CLK edge after RST_N's release, with CAL, HALF and
//     RST_INT falling at the same edge;
//   - the rule, replayed here from what the comparators did (DR-4): bit b is set at edge
//     t = 10 + 5 (3 - b); the decisions sampled at t+1..t+3 must all have been made with the
//     trial code, and the bit is kept unless a majority of them was high. The final code must
//     equal the replayed one;
//   - the result against the offset: without noise, or with the offset at a code's centre and
//     noise far below s/2, the code is floor(Vos/s + 8.5) clamped to 0..15; with noise, the
//     residual Vos - (code - 8) s is within s/2 + 4 sigma, or the code sits at the range's
//     end the offset lies beyond;
//   - codes held for 40 cycles after CAL_DONE while the comparators keep deciding.
// One case also asserts RST_N in the middle of the search: the outputs must return to their
// reset values at once, and the calibration run again from the start.
// It prints failures = N (failed checks) and checks = M.
`timescale 1ns/1ps

module fsm_bench;

    localparam int NCMP = 7;
    localparam int CYCLES = 30;        // 2 + 8 + 4 x 5 (plan, section 5)

    logic        CLK = 1'b0;
    logic        RST_N;            // unknown at power-up, low from 1 ns
    logic [6:0]  CMP;
    logic        CAL, HALF, RST_INT, CAL_DONE;
    logic [27:0] TRIM;

    ambrez_cal dut (.CLK(CLK), .RST_N(RST_N), .CMP(CMP), .CAL(CAL), .HALF(HALF),
                    .RST_INT(RST_INT), .TRIM(TRIM), .CAL_DONE(CAL_DONE));

    // CLK: 10 MHz, rising 75 ns into each 100 ns period.
    initial begin
        #25;
        forever begin
            #50 CLK = 1'b1;
            #50 CLK = 1'b0;
        end
    end

    // Comparator models (units: microvolts).
    real    vos_uv [NCMP];
    real    step_uv;
    integer sigma_uv;
    integer seed;
    logic [3:0] used_code [NCMP];      // code of each comparator's latest decision

    function automatic logic [3:0] code_of(input int k);
        code_of = TRIM[4*k +: 4];
    endfunction

    task automatic decide;
        real trip, noise;
        for (int k = 0; k < NCMP; k++) begin
            trip = vos_uv[k] - (real'(code_of(k)) - 8.0 - (HALF ? 0.5 : 0.0)) * step_uv;
            noise = (sigma_uv > 0) ? real'($dist_normal(seed, 0, sigma_uv)) : 0.0;
            CMP[k] = (noise > trip);
            used_code[k] = code_of(k);
        end
    endtask

    initial begin
        #47;
        forever begin
            decide();          // end of P1 (47 ns)
            #50 decide();      // end of P2 (97 ns)
            #50;
        end
    end

    // Record, at each CLK edge after the release, what the logic samples and with which code
    // it was decided. Edge 1 is the first rising edge after RST_N's release.
    integer     edge_n = 0;
    logic       counting = 1'b0;
    logic [6:0] rec_cmp [0:255];
    logic [3:0] rec_code [0:255][NCMP];
    integer     done_edge = -1;

    always @(posedge CLK) begin
        if (counting && edge_n < 255) begin
            edge_n = edge_n + 1;
            rec_cmp[edge_n] = CMP;
            for (int k = 0; k < NCMP; k++) rec_code[edge_n][k] = used_code[k];
        end
    end
    always @(posedge CAL_DONE) if (counting && done_edge < 0) done_edge = edge_n;

    // Checks.
    integer failures = 0;
    integer checks = 0;
    string  case_name;

    task automatic check(input logic ok, input string what);
        checks = checks + 1;
        if (ok !== 1'b1) begin
            failures = failures + 1;
            $display("FAIL %s: %s", case_name, what);
        end
    endtask

    task automatic check_reset_outputs(input string when);
        logic ok;
        ok = (CAL === 1'b1) && (HALF === 1'b1) && (RST_INT === 1'b1) && (CAL_DONE === 1'b0)
             && (TRIM === {NCMP{4'd8}});
        check(ok, $sformatf("reset outputs %s: CAL %b HALF %b RST_INT %b CAL_DONE %b TRIM %h",
                            when, CAL, HALF, RST_INT, CAL_DONE, TRIM));
    endtask

    // The plan's rule, replayed from the recorded decisions.
    task automatic replay(input int k, output logic [3:0] code, output logic votes_ok);
        int t, high;
        logic [3:0] trial;
        code = 4'd8;
        votes_ok = 1'b1;
        for (int b = 3; b >= 0; b--) begin
            t = 10 + 5 * (3 - b);
            trial = code | (4'd1 << b);
            high = 0;
            for (int j = 1; j <= 3; j++) begin
                if (rec_code[t + j][k] !== trial) votes_ok = 1'b0;
                if (rec_cmp[t + j][k] === 1'b1) high = high + 1;
            end
            code = (high >= 2) ? (trial & ~(4'd1 << b)) : trial;
        end
    endtask

    // Code that a noiseless comparator must end on: the largest c with trip(c, HALF) >= 0.
    function automatic int ideal_code(input real vos, input real s);
        real x;
        int c;
        x = vos / s + 8.5;
        c = $floor(x);
        if (c < 0) c = 0;
        if (c > 15) c = 15;
        return c;
    endfunction

    // Holds RST_N low, releases it at release_ns into a period, and waits for CAL_DONE.
    task automatic run_calibration(input real release_ns);
        RST_N = 1'b0;
        counting = 1'b0;
        repeat (5) @(posedge CLK);
        #1 check_reset_outputs("while RST_N is low");
        // Release at release_ns into the period (CLK rises at 75 ns).
        @(negedge CLK);                                   // 25 ns into the period
        #(release_ns - 25.0);
        edge_n = 0;
        done_edge = -1;
        counting = 1'b1;
        RST_N = 1'b1;
        #0.5 check_reset_outputs("just after release");
        fork : wait_done
            begin wait (done_edge >= 0); end
            begin repeat (200) @(posedge CLK); end
        join_any
        disable wait_done;
        #1;
    endtask

    // Checks after CAL_DONE: cycles, the rule, the result, and the hold.
    task automatic judge(input int mode);   // mode 0: exact ideal code; 1: residual bound
        logic [3:0] ref_code, final_code [NCMP];
        logic votes_ok;
        real s, sig, res, lo, hi;
        int want;
        check(done_edge == CYCLES, $sformatf("CAL_DONE at edge %0d, not %0d", done_edge, CYCLES));
        check(CAL === 1'b0 && HALF === 1'b0 && RST_INT === 1'b0 && CAL_DONE === 1'b1,
              $sformatf("after calibration: CAL %b HALF %b RST_INT %b CAL_DONE %b",
                        CAL, HALF, RST_INT, CAL_DONE));
        s = step_uv;
        sig = real'(sigma_uv);
        lo = -8.0 * s - s / 2.0;       // trip point of code 0 with HALF on: Vos < -7.5 s ends at 0
        hi = 7.0 * s + s / 2.0;
        for (int k = 0; k < NCMP; k++) begin
            final_code[k] = code_of(k);
            replay(k, ref_code, votes_ok);
            check(votes_ok, $sformatf("comparator %0d: a vote was made with another code", k));
            check(final_code[k] === ref_code,
                  $sformatf("comparator %0d: code %0d, the rule gives %0d", k, final_code[k], ref_code));
            if (mode == 0) begin
                want = ideal_code(vos_uv[k], s);
                check(final_code[k] == want,
                      $sformatf("comparator %0d: Vos %0.1f uV, code %0d, want %0d",
                                k, vos_uv[k], final_code[k], want));
            end else begin
                res = vos_uv[k] - (real'(final_code[k]) - 8.0) * s;
                if (vos_uv[k] < lo + s / 2.0 - 4.0 * sig)
                    check(final_code[k] == 0, $sformatf("comparator %0d: Vos %0.1f uV below range, code %0d",
                                                        k, vos_uv[k], final_code[k]));
                else if (vos_uv[k] > hi - s / 2.0 + 4.0 * sig)
                    check(final_code[k] == 15, $sformatf("comparator %0d: Vos %0.1f uV above range, code %0d",
                                                         k, vos_uv[k], final_code[k]));
                else
                    check(res <= s / 2.0 + 4.0 * sig && res >= -s / 2.0 - 4.0 * sig,
                          $sformatf("comparator %0d: Vos %0.1f uV, code %0d, residual %0.1f uV",
                                    k, vos_uv[k], final_code[k], res));
            end
        end
        // Codes held while the comparators keep deciding (now with HALF off).
        repeat (40) @(posedge CLK);
        #1;
        for (int k = 0; k < NCMP; k++)
            check(code_of(k) === final_code[k], $sformatf("comparator %0d: code moved after CAL_DONE", k));
        check(CAL_DONE === 1'b1, "CAL_DONE fell without a reset");
    endtask

    task automatic set_offsets_mv(input real o0, o1, o2, o3, o4, o5, o6);
        vos_uv[0] = 1000.0 * o0; vos_uv[1] = 1000.0 * o1; vos_uv[2] = 1000.0 * o2;
        vos_uv[3] = 1000.0 * o3; vos_uv[4] = 1000.0 * o4; vos_uv[5] = 1000.0 * o5;
        vos_uv[6] = 1000.0 * o6;
    endtask

    task automatic run_case(input string name, input real s_mv, input real sigma_mv,
                            input int mode, input real release_ns);
        case_name = name;
        step_uv = 1000.0 * s_mv;
        sigma_uv = $rtoi(1000.0 * sigma_mv);
        run_calibration(release_ns);
        judge(mode);
    endtask

    initial begin
        seed = 20240611;
        for (int k = 0; k < NCMP; k++) vos_uv[k] = 0.0;
        step_uv = 4600.0;
        sigma_uv = 0;

        // Power-up: RST_N unknown, then low from 1 ns, before any CLK edge.
        #1 RST_N = 1'b0;
        #2 check_reset_outputs("at power-up");

        // Offsets of both signs, no noise: the codes are exact.
        set_offsets_mv(-18, -12, -6, 0, 6, 12, 18);
        run_case("both signs, s 4.6 mV, no noise", 4.6, 0.0, 0, 30.0);
        set_offsets_mv(18, -12, 6, -0.3, -6, 12, -18);
        run_case("both signs reordered, s 5.5 mV, no noise", 5.5, 0.0, 0, 70.0);

        // The range's ends: code 0 and 15 at their centres, and offsets beyond the range.
        set_offsets_mv(-60, -40, -8 * 4.3, -7 * 4.3, 6 * 4.3, 7 * 4.3, 60);
        run_case("range ends, s 4.3 mV, no noise", 4.3, 0.0, 0, 40.0);
        set_offsets_mv(-8 * 5.5 - 1.0, 7 * 5.5 + 1.0, -1.0, 1.0, -2.6, 2.6, 0.2);
        run_case("range ends, s 5.5 mV, no noise", 5.5, 0.0, 0, 26.0);

        // Offsets at code centres, noise well below s/2: still exact.
        set_offsets_mv(-3 * 4.3, -2 * 4.3, -4.3, 0, 4.3, 2 * 4.3, 3 * 4.3);
        run_case("code centres, s 4.3 mV, noise 0.3 mV", 4.3, 0.3, 0, 50.0);
        set_offsets_mv(7 * 5.5, -5 * 5.5, 4 * 5.5, -8 * 5.5, 2 * 5.5, -1 * 5.5, 0);
        run_case("code centres, s 5.5 mV, noise 0.5 mV", 5.5, 0.5, 0, 74.0);

        // Offsets between code centres and near decision boundaries with noise: the rule and
        // the residual bound.
        set_offsets_mv(-17.3, -9.9, -2.2, 0.4, 3.7, 11.1, 16.8);
        run_case("mixed, s 5.5 mV, noise 0.5 mV", 5.5, 0.5, 1, 35.0);
        set_offsets_mv(-2.3 * 4.6, -1.5 * 4.6, -0.5 * 4.6, 0.5 * 4.6, 1.5 * 4.6, 2.5 * 4.6, -3.5 * 4.6);
        run_case("at decision boundaries, s 4.6 mV, noise 1 mV", 4.6, 1.0, 1, 60.0);
        for (int r = 0; r < 6; r++) begin
            for (int k = 0; k < NCMP; k++) vos_uv[k] = real'($dist_normal(seed, 0, 8000));
            run_case($sformatf("random offsets sigma 8 mV, draw %0d, s 4.6 mV, noise 1 mV", r),
                     4.6, 1.0, 1, 30.0 + 7.0 * r);
        end
        set_offsets_mv(-25, -14, -5, 0, 5, 14, 25);
        run_case("large noise 3 mV, s 4.3 mV", 4.3, 3.0, 1, 45.0);

        // Reset in the middle of the search: outputs back to reset values at once, then a
        // full calibration again.
        case_name = "reset during the search";
        set_offsets_mv(-18, -12, -6, 0, 6, 12, 18);
        step_uv = 4600.0;
        sigma_uv = 0;
        RST_N = 1'b0;
        repeat (3) @(posedge CLK);
        @(negedge CLK);
        #5 RST_N = 1'b1;
        repeat (17) @(posedge CLK);
        #33 RST_N = 1'b0;
        #0.5 check_reset_outputs("0.5 ns after RST_N fell in the search");
        run_case("after a reset during the search", 4.6, 0.0, 0, 30.0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
