// petac_sar: successive-approximation control of the petac converter.
//
// Clocked by CLKC (160 MHz). EN is the active-low reset (rst_n). DONE comes
// asynchronously from the PFD; CMP is the comparator's held output Q
// (1: TOPP > TOPN, keep the bit under test).
//
// Two clock edges, each with one job:
//   rising edge  - the synchronisers: EN's release and DONE, two flip-flops each;
//   falling edge - everything else: the sequencer, the DAC word B, the code.
// A bit is decided in a cycle whose LATCH pulse is the high half of CLKC. The
// comparator's SR latch holds Q after LATCH falls, so the falling edge that
// ends the pulse samples CMP without a race, and the DAC moves while CLKC is
// low: half a cycle of settling before the next one-cycle bit, a cycle and a
// half before a two-cycle bit (9, 8, 7, 6: their first cycle has no LATCH).
//
// Sequence (cycles of CLKC, 6.25 ns):
//   EN low          reset at once: ARM_N 0, HIT_EN 0, RST_TOP 1, B 32, READY 0,
//                   VALID 0, CODE 0
//   EN released     two synchroniser stages, then SETTLE_CYCLES with RST_TOP 1,
//                   then BOOST_CYCLES with RST_TOP 0 (the reset
//                   switches' bootstrap capacitors charge only while RST_TOP is low)
//   reset           RESET_CYCLES: ARM_N 0, RST_TOP 1, B 32 (the pedestal)
//   release         one cycle: RST_TOP 0, B still 32
//   preset          one cycle: B 512 (bit 9 set, bit 5 cleared)
//   armed           ARM_N 1, HIT_EN 1, READY 1; a hit's DONE, through the
//                   synchroniser, starts a conversion; none within
//                   REFRESH_CYCLES starts a refresh (reset, release, preset)
//                   so that the floating top plates do not drift (design
//                   review R6)
//   blank           the last BLANK_CYCLES of the armed wait: HIT_EN 0 and
//                   READY 0, so the PFD takes no new hit, while a DONE already
//                   in flight still starts its conversion. The refresh comes
//                   only with no DONE seen, so a hit whose STOP has risen is
//                   always converted (design review D1)
//   conversion      READY 0, VALID 0; fourteen compare cycles; after bit 0:
//                   CODE = B, VALID 1, and the reset above starts at once
// VALID stays high with CODE held until the next conversion starts or EN falls.
// Code 1023 is overflow: an input beyond full scale keeps every bit.

`timescale 1ns / 1ps

module petac_sar #(
    // Nothing analog moves at EN: the bias bank runs while EN is low, and a
    // PCODE change or power-up needs EN low for t_PCODE (60 us, the biasstep
    // bench at slow_cold; design review R7), far beyond any count here.
    parameter int SETTLE_CYCLES  = 2,
    parameter int BOOST_CYCLES   = 2,     // recharge the reset switches' boosters
    parameter int RESET_CYCLES   = 5,     // 31.25 ns; the reset switch, 300 ohm on 6.7 pF, has tau 2 ns (R1)
    parameter int REFRESH_CYCLES = 256,   // 1.6 us armed at most: 0.2 LSB of drift at fast_hot (R6)
    // A hit just before HIT_EN falls reaches STOP within a CLK period and
    // the delay line (under 8.5 ns at slow_cold), DONE then takes two rising
    // edges and a falling one, and one more cycle covers a metastable first
    // stage: four cycles, and a fifth for margin.
    parameter int BLANK_CYCLES   = 5
) (
    input  logic       clk,       // CLKC
    input  logic       en,        // rst_n
    input  logic       done,      // asynchronous, from the PFD
    input  logic       cmp,       // comparator Q: 1 keeps the bit under test
    output logic [9:0] b,         // DAC word, both arrays
    output logic       rst_top,   // top plates to VCM
    output logic       latch,     // comparator strobe, high while CLKC is high
    output logic       arm_n,     // low clears the PFD
    output logic       hit_en,    // low: the PFD's hit flip-flop takes no new hit
    output logic [9:0] code,
    output logic       valid,
    output logic       ready
);

    localparam logic [9:0] PEDESTAL = 10'd32;
    localparam logic [9:0] PRESET   = 10'd512;
    localparam int         LAST_STEP = 13;   // fourteen compare cycles, 0..13
    localparam int         LONGEST   = (SETTLE_CYCLES > REFRESH_CYCLES) ? SETTLE_CYCLES : REFRESH_CYCLES;
    localparam int         CW        = $clog2(LONGEST + 1);

    typedef enum logic [2:0] {
        S_SETTLE, S_BOOST, S_RESET, S_RELEASE, S_PRESET, S_ARMED, S_CONVERT
    } state_t;

    // ---- Rising edge: EN's release and DONE through two stages each --------

    // EN low clears both stages at once, and with them all the logic below;
    // EN high reaches rst_n only on the second rising edge (design review R7).
    logic en_s1, rst_n;
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_s1 <= 1'b0;
            rst_n <= 1'b0;
        end else begin
            en_s1 <= 1'b1;
            rst_n <= en_s1;
        end
    end

    logic done_s1, done_s2;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            done_s1 <= 1'b0;
            done_s2 <= 1'b0;
        end else begin
            done_s1 <= done;
            done_s2 <= done_s1;
        end
    end

    // ---- Falling edge: sequencer, DAC word and code ------------------------

    state_t        state_q, state_d;
    logic [CW-1:0] cnt_q, cnt_d;          // cycles in a state; the compare step in S_CONVERT
    logic [9:0]    b_q, b_d, code_q, code_d;
    logic          rst_top_q, rst_top_d, arm_n_q, arm_n_d, hit_en_q, hit_en_d;
    logic          ready_q, ready_d, valid_q, valid_d;
    logic          latch_en_q, latch_en_d;  // the coming cycle decides a bit

    // Bit under test at compare step s: bits 9..6 take steps 0..7 (two each,
    // the second decides), bits 5..0 take steps 8..13.
    function automatic logic [3:0] bit_of(input logic [CW-1:0] s);
        int k;
        k = int'(s);
        return (k < 8) ? 4'(9 - k / 2) : 4'(LAST_STEP - k);
    endfunction

    function automatic logic decides(input logic [CW-1:0] s);
        return (s >= 8) || ((s & CW'(1)) != '0);
    endfunction

    logic [9:0] mask;       // the bit under test
    logic [9:0] b_decided;  // B after this cycle's decision
    always_comb begin
        mask      = 10'b1 << bit_of(cnt_q);
        b_decided = (b_q & ~mask) | (cmp ? mask : 10'b0) | (mask >> 1);
    end

    always_comb begin
        state_d    = state_q;
        cnt_d      = cnt_q + 1'b1;
        b_d        = b_q;
        rst_top_d  = rst_top_q;
        arm_n_d    = arm_n_q;
        hit_en_d   = hit_en_q;
        ready_d    = ready_q;
        valid_d    = valid_q;
        code_d     = code_q;
        latch_en_d = 1'b0;

        case (state_q)
            S_SETTLE:
                if (cnt_q == CW'(SETTLE_CYCLES - 1)) begin
                    state_d   = S_BOOST;
                    cnt_d     = '0;
                    rst_top_d = 1'b0;
                end
            S_BOOST:
                if (cnt_q == CW'(BOOST_CYCLES - 1)) begin
                    state_d   = S_RESET;
                    cnt_d     = '0;
                    rst_top_d = 1'b1;
                end
            S_RESET:
                if (cnt_q == CW'(RESET_CYCLES - 1)) begin
                    state_d   = S_RELEASE;
                    cnt_d     = '0;
                    rst_top_d = 1'b0;     // B stays 32 while the switches open
                end
            S_RELEASE: begin
                state_d = S_PRESET;
                cnt_d   = '0;
                b_d     = PRESET;
            end
            S_PRESET: begin
                state_d = S_ARMED;
                cnt_d   = '0;
                arm_n_d  = 1'b1;          // a cycle after the preset (R5)
                hit_en_d = 1'b1;
                ready_d  = 1'b1;
            end
            S_ARMED:
                if (done_s2) begin
                    state_d    = S_CONVERT;
                    cnt_d      = '0;
                    hit_en_d   = 1'b0;
                    ready_d    = 1'b0;
                    valid_d    = 1'b0;
                    latch_en_d = decides('0);
                end else if (cnt_q == CW'(REFRESH_CYCLES - 1)) begin
                    state_d   = S_RESET;  // refresh; VALID and CODE stay
                    cnt_d     = '0;
                    rst_top_d = 1'b1;
                    arm_n_d   = 1'b0;
                    ready_d   = 1'b0;
                    b_d       = PEDESTAL;
                end else if (cnt_q == CW'(REFRESH_CYCLES - 1 - BLANK_CYCLES)) begin
                    hit_en_d = 1'b0;      // blank before the refresh (D1)
                    ready_d  = 1'b0;
                end
            S_CONVERT: begin
                if (latch_en_q)           // the cycle now ending had a LATCH pulse
                    b_d = b_decided;
                if (cnt_q == CW'(LAST_STEP)) begin
                    state_d   = S_RESET;
                    cnt_d     = '0;
                    code_d    = b_d;
                    valid_d   = 1'b1;     // raised as the reset starts
                    rst_top_d = 1'b1;
                    arm_n_d   = 1'b0;
                    b_d       = PEDESTAL;
                end else begin
                    latch_en_d = decides(cnt_q + 1'b1);
                end
            end
            default: begin
                state_d = S_SETTLE;
                cnt_d   = '0;
            end
        endcase
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state_q    <= S_SETTLE;
            cnt_q      <= '0;
            b_q        <= PEDESTAL;
            rst_top_q  <= 1'b1;
            arm_n_q    <= 1'b0;
            hit_en_q   <= 1'b0;
            ready_q    <= 1'b0;
            valid_q    <= 1'b0;
            code_q     <= '0;
            latch_en_q <= 1'b0;
        end else begin
            state_q    <= state_d;
            cnt_q      <= cnt_d;
            b_q        <= b_d;
            rst_top_q  <= rst_top_d;
            arm_n_q    <= arm_n_d;
            hit_en_q   <= hit_en_d;
            ready_q    <= ready_d;
            valid_q    <= valid_d;
            code_q     <= code_d;
            latch_en_q <= latch_en_d;
        end
    end

    // LATCH: the enable changes only at the falling edge, while CLKC is low,
    // so the AND passes whole high halves of CLKC and never a glitch. It is
    // the function of a clock-gating cell (a low-transparent latch and an AND);
    // synthesis should map it to one, or keep this AND as a clock gate.
    assign latch   = clk & latch_en_q;

    assign b       = b_q;
    assign rst_top = rst_top_q;
    assign arm_n   = arm_n_q;
    assign hit_en  = hit_en_q;
    assign ready   = ready_q;
    assign valid   = valid_q;
    assign code    = code_q;

endmodule
