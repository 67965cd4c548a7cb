// ambrez_cal: start-up offset calibration of the quantizer's seven comparators.
//
// While RST_N is low: RST_INT, CAL and HALF high (integrators reset, comparator inputs shorted,
// half-step trim on), every trim code 8, CAL_DONE low. RST_N asserts asynchronously; its release
// is synchronised by two flip-flops, so the search logic first moves at the third CLK edge after
// the release. Edges are counted from the release: edge 1 is the first rising CLK edge after it.
//
//   edges 3..10   settling: 8 cycles with the comparators' inputs shorted, codes at 8
//   edge 10       the MSB is set (code 8 already has it): t = 10 for bit 3
//   bit b, set at edge t: the decisions sampled at t+1, t+2, t+3 (made with the new code) reach
//                 the search through two flip-flops and are seen at t+3, t+4, t+5; at t+5 the bit
//                 is kept or cleared by majority, and the next bit is set
//   edge 30       bit 0 decided: HALF, CAL and RST_INT fall, CAL_DONE rises
//   2 (synchroniser) + 8 (settling) + 4 bits x 5 = 30 cycles from the release to CAL_DONE.
//
// Comparator convention: trip point = Vos - (code - 8 - HALF/2) * s. With the inputs shorted, a
// majority of OUTP high says the trip point is below zero, so the bit is cleared; else kept. The
// search ends on the largest code whose trip point is above zero with HALF on, which leaves the
// residual (HALF off) within +-s/2.
//
// CLK is the 10 MHz master clock; at the top level it rises 75 ns into each period and samples
// the decision made at the end of P1 (47 ns).
`timescale 1ns/1ps

module ambrez_cal (
    input  logic        CLK,
    input  logic        RST_N,     // active low; asynchronous assertion, synchronised release
    input  logic [6:0]  CMP,       // comparator k's OUTP; k = 0 has the lowest threshold
    output logic        CAL,       // comparator inputs shorted at their common mode
    output logic        HALF,      // half-step trim, on during the search only
    output logic        RST_INT,   // integrators held at their reset states
    output logic [27:0] TRIM,      // comparator k's code is TRIM[4k+3:4k]
    output logic        CAL_DONE   // calibration ended; codes held until the next reset
);

    localparam int NCMP = 7;
    localparam logic [2:0] SETTLE_LAST = 3'd7;  // 8 cycles of settling before the MSB's votes
    localparam logic [2:0] BIT_LAST    = 3'd4;  // 5 cycles a bit (DR-4)

    // Reset: asserted at once, released on the second CLK edge.
    logic rst_s1, rst_n_int;
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            rst_s1    <= 1'b0;
            rst_n_int <= 1'b0;
        end else begin
            rst_s1    <= 1'b1;
            rst_n_int <= rst_s1;
        end
    end

    // Comparator decisions through two flip-flops: sampled at edge k, seen at edge k+2.
    // They sample only while calibrating, so the logic is idle after CAL_DONE.
    logic [NCMP-1:0] cmp_s1, cmp_s2;
    logic            busy;
    always_ff @(posedge CLK or negedge rst_n_int) begin
        if (!rst_n_int) begin
            cmp_s1 <= '0;
            cmp_s2 <= '0;
        end else if (busy) begin
            cmp_s1 <= CMP;
            cmp_s2 <= cmp_s1;
        end
    end

    // Sequence: settling counter, then bit index and the cycle within the bit.
    // During settling, step counts 0..7 at edges 3..10; in the search, step counts 0..4 at
    // edges t+1..t+5 of each bit.
    logic       settling;
    logic [2:0] step;
    logic [1:0] bit_idx;           // bit under test: 3 (MSB) down to 0
    logic [NCMP-1:0] vote_a, vote_b;   // decisions seen at t+3 and t+4
    logic [3:0] code [NCMP];
    logic [NCMP-1:0] high;             // majority of OUTP high: the trip point is below zero
    assign high = (vote_a & vote_b) | (vote_a & cmp_s2) | (vote_b & cmp_s2);

    always_ff @(posedge CLK or negedge rst_n_int) begin
        if (!rst_n_int) begin
            busy     <= 1'b1;
            settling <= 1'b1;
            step     <= '0;
            bit_idx  <= 2'd3;
            vote_a   <= '0;
            vote_b   <= '0;
            for (int k = 0; k < NCMP; k++) code[k] <= 4'd8;
        end else if (busy) begin
            if (settling) begin
                // At edge 10 (step 7) the MSB is set: code 8 holds it already.
                if (step == SETTLE_LAST) begin
                    settling <= 1'b0;
                    step     <= '0;
                end else begin
                    step <= step + 3'd1;
                end
            end else begin
                case (step)
                    3'd2: vote_a <= cmp_s2;            // sampled at t+1
                    3'd3: vote_b <= cmp_s2;            // sampled at t+2
                    default: ;
                endcase
                if (step == BIT_LAST) begin
                    // t+5: majority of the decisions sampled at t+1, t+2, t+3.
                    for (int k = 0; k < NCMP; k++) begin
                        if (high[k]) code[k][bit_idx] <= 1'b0;
                        if (bit_idx != 2'd0) code[k][bit_idx - 2'd1] <= 1'b1;  // next bit
                    end
                    step <= '0;
                    if (bit_idx == 2'd0) busy <= 1'b0;
                    else                 bit_idx <= bit_idx - 2'd1;
                end else begin
                    step <= step + 3'd1;
                end
            end
        end
    end

    assign CAL      = busy;
    assign HALF     = busy;
    assign RST_INT  = busy;
    assign CAL_DONE = ~busy;
    always_comb
        for (int k = 0; k < NCMP; k++) TRIM[4*k +: 4] = code[k];

endmodule
