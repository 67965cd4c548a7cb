// fsm_reset: reset test of ambrez_cal (Icarus). Fails on any unknown (X or Z) output after
// reset.
//
// Power-up: every input unknown (CLK, RST_N and CMP all X). RST_N then goes low while CLK is
// still unknown: the outputs must be known from then on, with no clock. CLK starts with RST_N
// low and CMP still unknown. After RST_N's release CMP stays unknown through the 10th CLK edge
// (the settling cycles, whose decisions the search never uses: its first vote is sampled at
// edge 11), then the comparators give seeded random decisions. The calibration runs to
// CAL_DONE and 40 cycles beyond; then RST_N is asserted again in the middle of a second
// calibration, with CMP unknown again, and released once more.
// Outputs are checked 1 ns after RST_N falls and at every falling CLK edge while RST_N is low or
// after it. It prints unknown_outputs = N: the output bits (of CAL, HALF, RST_INT, CAL_DONE and
// TRIM[27:0], 32 in all) ever seen unknown at a check.
//
// With GATE defined, the same test drives, beside the RTL, the logic synthesised by Yosys to the
// kit's standard cells (module ambrez_cal_gl, simulated with the kit's Verilog models and a unit
// delay of 1 ns a cell), whose gate-level X propagation is pessimistic where the RTL's is not.
// Its 32 output bits count in unknown_outputs too (64 in all), and the checks after RST_N falls
// wait 10 ns for the unit delays. Where both are known, RTL and gates must agree: their
// differences are counted and printed as a note.
`timescale 1ns/1ps

`ifdef GATE
`define SETTLE_NS 10
`else
`define SETTLE_NS 1
`endif

module fsm_reset;

    logic        CLK;
    logic        RST_N;
    logic [6:0]  CMP;
    logic        CAL, HALF, RST_INT, CAL_DONE;
    logic [27:0] TRIM;

    ambrez_cal dut (.CLK(CLK), .RST_N(RST_N), .CMP(CMP), .CAL(CAL), .HALF(HALF),
                    .RST_INT(RST_INT), .TRIM(TRIM), .CAL_DONE(CAL_DONE));

`ifdef GATE
    localparam int NOUT = 64;
    logic        CAL_g, HALF_g, RST_INT_g, CAL_DONE_g;
    logic [27:0] TRIM_g;
    ambrez_cal_gl dut_gl (.CLK(CLK), .RST_N(RST_N), .CMP(CMP), .CAL(CAL_g), .HALF(HALF_g),
                          .RST_INT(RST_INT_g), .TRIM(TRIM_g), .CAL_DONE(CAL_DONE_g));
    logic [NOUT-1:0] outs;
    assign outs = {CAL_g, HALF_g, RST_INT_g, CAL_DONE_g, TRIM_g, CAL, HALF, RST_INT, CAL_DONE, TRIM};
`else
    localparam int NOUT = 32;
    logic [NOUT-1:0] outs;
    assign outs = {CAL, HALF, RST_INT, CAL_DONE, TRIM};
`endif

    logic [NOUT-1:0] ever_unknown = '0;
    integer      n_checks = 0;
    integer      n_differ = 0;
    logic        armed = 1'b0;     // set once RST_N has first gone low

    task automatic look(input string when);
        logic [NOUT-1:0] bad;
        n_checks = n_checks + 1;
        for (int i = 0; i < NOUT; i++) bad[i] = (outs[i] !== 1'b0) && (outs[i] !== 1'b1);
`ifdef GATE
        if (bad == 0 && outs[63:32] !== outs[31:0]) n_differ = n_differ + 1;
`endif
        if (bad != 0) begin
            if ((bad & ~ever_unknown) != 0)
                $display("unknown output bits %b %s (t = %0t)", bad, when, $time);
            ever_unknown = ever_unknown | bad;
        end
    endtask

    always @(negedge CLK) if (armed) look("at a falling CLK edge");

    // Seeded random comparator decisions, at the end of P1 and P2 (47 and 97 ns of a period).
    integer seed = 7;
    logic   cmp_known = 1'b0;
    initial begin
        #47;
        forever begin
            CMP = cmp_known ? 7'($random(seed)) : 7'bx;
            #50 CMP = cmp_known ? 7'($random(seed)) : 7'bx;
            #50;
        end
    end

    integer edge_n = 0;
    always @(posedge CLK) edge_n = edge_n + 1;

    task automatic release_and_wait_edges(input int n_unknown, input int n_after);
        @(negedge CLK);
        #10 RST_N = 1'b1;
        edge_n = 0;
        wait (edge_n == n_unknown);
        #5 cmp_known = 1'b1;
        repeat (n_after) @(posedge CLK);
    endtask

    initial begin
        CLK = 1'bx;
        RST_N = 1'bx;
        CMP = 7'bx;
        #10 RST_N = 1'b0;
        armed = 1'b1;
        #(`SETTLE_NS) look("after RST_N fell, CLK unknown");
        #20 look("with RST_N low, CLK unknown");
        // CLK starts: rising 75 ns into each 100 ns period.
        fork
            begin
                #94 CLK = 1'b0;
                forever begin
                    #50 CLK = 1'b1;
                    #50 CLK = 1'b0;
                end
            end
        join_none
        #1000;
        // First calibration: CMP unknown through edge 10, then known; on past CAL_DONE.
        release_and_wait_edges(10, 60);
        if (CAL_DONE !== 1'b1) $display("note: CAL_DONE not high 70 cycles after release");
        // Second: reset during the search, with CMP unknown again.
        cmp_known = 1'b0;
        @(negedge CLK);
        #10 RST_N = 1'b0;
        #(`SETTLE_NS) look("after RST_N fell again");
        repeat (3) @(posedge CLK);
        release_and_wait_edges(10, 10);
        #20 RST_N = 1'b0;
        #(`SETTLE_NS) look("after RST_N fell in the search");
        cmp_known = 1'b0;
        repeat (4) @(posedge CLK);
        release_and_wait_edges(10, 60);
`ifdef GATE
        $display("note: %0d checks, RTL and gates differed at %0d", n_checks, n_differ);
`endif
        $display("checks = %0d", n_checks);
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
