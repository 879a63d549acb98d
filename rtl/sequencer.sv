// Access sequencer of the datasensecolumn read column.
//
// Every rising CLK edge registers the address and mode bits and launches a
// pulse down a chain of kit delay cells. The phase controls are windows
// between two taps of that chain (an earlier tap and not a later one), gated
// by the registered mode, so nothing is cleared by its own output and a
// falling CLK, which runs down the chain in the same order, opens no window.
// The read data are held by a set-reset latch that the sense amplifier's two
// outputs set and clear directly, and RDY by a second one that the clock edge
// clears and the access's completion sets.

module sequencer #(
    // Delay cells per tap segment
    parameter int CLK_TO_B = 1,  // sg13g2_dlygate4sd3_1
    parameter int B_TO_C   = 1,  // sg13g2_dlygate4sd3_1
    parameter int C_TO_D   = 2,  // sg13g2_dlygate4sd3_1
    parameter int D_TO_F   = 2   // sg13g2_dlygate4sd3_1
) (
    input  logic       CLK,
    input  logic [3:0] A,
    input  logic       WE,
    input  logic       D,
    input  logic       TM,
    input  logic       OUT,
    input  logic       OUTB,
    output logic [3:0] A_R,
    output logic       WLE,
    output logic       PRE_N,
    output logic       SAE,
    output logic       RST,
    output logic       WRS,
    output logic       D_R,
    output logic       TME,
    output logic       Q,
    output logic       RDY
);

    logic clock, register_clock;
    logic we_r, d_r, tm_r;
    logic tap_b, tap_c, tap_d, tap_f;

    // The seven registers hang on a second buffer behind the first, which
    // keeps each under the cells' fanout limit of 8. CLK itself drives
    // clock_buffer and the reset window's gate, so the flow's clock tree step
    // buffers it. The registers see the edge one buffer late, well inside the
    // delay cell before tap_b.
    sg13g2_buf_2 clock_buffer          (.A(CLK),   .X(clock));
    sg13g2_buf_2 register_clock_buffer (.A(clock), .X(register_clock));

    // Access registers
    always_ff @(posedge register_clock) begin
        A_R  <= A;
        we_r <= WE;
        d_r  <= D;
        tm_r <= TM;
    end

    // Tap chain
    // The reset and the restore need no mode bit, so they start at the clock
    // itself. Every window that reads a registered bit opens at tap_b or later,
    // after the registers' clock-to-Q at every corner.
    sequencer_delay #(.STAGES(CLK_TO_B), .KIND(3)) line_b (.in(clock), .out(tap_b));
    sequencer_delay #(.STAGES(B_TO_C),   .KIND(3)) line_c (.in(tap_b), .out(tap_c));
    sequencer_delay #(.STAGES(C_TO_D),   .KIND(3)) line_d (.in(tap_c), .out(tap_d));
    sequencer_delay #(.STAGES(D_TO_F),   .KIND(3)) line_f (.in(tap_d), .out(tap_f));

    // Mode decode
    logic test, write;
    assign test  = tm_r;
    assign write = we_r & ~tm_r;

    // Phase windows
    logic reset_window, restore_window, sense_window, test_sense_window;
    // The reset opens on the clock pin itself, ahead of clock_buffer and its fanout, so that the
    // pull-downs get the whole delay cell: from the buffered clock the window lost about 0.1 ns
    // at ss, -40 C, and left the bitlines 55 mV above VSS on the extracted core.
    assign reset_window      = CLK & ~tap_b;
    assign restore_window    = clock & ~tap_c;
    assign sense_window      = tap_d & ~tap_f;

    // A test firing near the trip point starts from a few mV on the latch
    // nodes and resolves slowly, so SAE is held until the clock falls. With
    // the read's short pulse the output latch missed such decisions and Q
    // kept the previous one, which made the trip point depend on the ramp's
    // direction.
    assign test_sense_window = tap_d & clock;

    // Each column decodes its own registered data bit against the two shared
    // strobes, so a word of sixteen different bits is written in one access.
    logic wordline_enable, precharge_n, sense_enable, reset_strobe, write_strobe, test_enable, data, ready;
    assign precharge_n     = ~restore_window;
    assign sense_enable    = (sense_window & ~write & ~test) | (test_sense_window & test);
    assign reset_strobe    = reset_window;
    assign D_R             = d_r;

    // Wordline window
    // A write keeps the wordline and WRS open to tap_f, twice the read's
    // window, because the cell's long access device took most of the read
    // window to flip the cell at ss and ff. A write fires no SAE, so this
    // costs no cycle time. The gates are drawn cells so that the opening edge
    // keeps its two fast gates from tap_c. Left to synthesis, the window
    // became a four-input NOR that slowed the wordline's rise and cut the
    // read's differential at SAE. The registered mode bit settles the select
    // long before tap_d, so the mux only delays the closing edge.
    logic window_end, wordline_window_n;
    sg13g2_mux2_1   window_end_select    (.A0(tap_d), .A1(tap_f), .S(write), .X(window_end));
    sg13g2_nand2b_1 wordline_window_gate (.A_N(window_end), .B(tap_c), .Y(wordline_window_n));
    sg13g2_nor2_1   wordline_gate        (.A(test), .B(wordline_window_n), .Y(wordline_enable));
    sg13g2_nor2_1   write_gate           (.A(~write), .B(wordline_window_n), .Y(write_strobe));

    // Output latch
    // OUT and OUTB are both low until the sense latch resolves and only one
    // stays high after it, so two cross-coupled NOR gates hold the decision
    // with one gate between the sense amplifier and the Q driver. A gated
    // latch put three more gates into the read access. Q has its own NOR of
    // OUTB and data_n, a copy of set_gate that drives the port, so a read of 0
    // reaches Q in one gate and a read of 1 in two. A buffer on data took four
    // and three, and an inverter on data_n two and three.
    logic data_n;
    sg13g2_nor2_1 set_gate   (.A(OUTB), .B(data_n), .Y(data));
    sg13g2_nor2_1 clear_gate (.A(OUT),  .B(data),   .Y(data_n));

    // Test window
    // Each column buffers TME locally before its test gates, so TME carries
    // sixteen small inverters and a buf_4 is enough.
    logic test_open_n;
    sg13g2_nand2_1 test_open_gate   (.A(test), .B(tap_b), .Y(test_open_n));
    sg13g2_nor2_1  test_window_gate (.A(test_open_n), .B(tap_f), .Y(test_enable));

    // Ready latch
    // RDY must not rise before Q holds the new bit, so a read completes on the
    // Q port itself: matched is high once Q agrees with the side that the sense
    // amplifier has chosen. OUT and OUTB fall with SAE, which can be only a few
    // gates after a late decision has reached Q, so each is first caught in a
    // latch that is held clear in the restore window, from the clock edge to
    // tap_c. Both stay low until the decision and exactly one is high after it,
    // so matched rises once and never glitches. The clear starts with the reset
    // window that clears RDY and done falls three gates later, so RDY is low
    // when that window ends at tap_b. A write completes at tap_f, and a test
    // firing with the falling clock, when its sense window ends.
    // The clear is taken from precharge_n, ahead of its buffer. A load on tap_d
    // delays SAE and the read access, the buffered PRE_N falls too slowly at
    // ss, -40 C under its sixteen columns, and a load on the reset window's
    // gate narrowed RST until the bitlines were no longer reset there.
    logic out_seen, out_seen_n, outb_seen, outb_seen_n;
    sg13g2_nor2b_1 out_seen_gate    (.A(out_seen_n),  .B_N(precharge_n), .Y(out_seen));
    sg13g2_nor2_1  out_seen_n_gate  (.A(out_seen),    .B(OUT),           .Y(out_seen_n));
    sg13g2_nor2b_1 outb_seen_gate   (.A(outb_seen_n), .B_N(precharge_n), .Y(outb_seen));
    sg13g2_nor2_1  outb_seen_n_gate (.A(outb_seen),   .B(OUTB),          .Y(outb_seen_n));

    // Completion terms
    logic q_n, matched_n, test_low, late_done_n, done, ready_n;
    sg13g2_inv_1   q_inverter     (.A(Q), .Y(q_n));
    sg13g2_a22oi_1 match_gate     (.A1(Q), .A2(out_seen), .B1(q_n), .B2(outb_seen), .Y(matched_n));
    sg13g2_nor2b_1 test_low_gate  (.A(clock), .B_N(test), .Y(test_low));
    sg13g2_o21ai_1 late_done_gate (.A1(write), .A2(test_low), .B1(tap_f), .Y(late_done_n));
    sg13g2_o21ai_1 done_gate      (.A1(matched_n), .A2(test), .B1(late_done_n), .Y(done));

    // The clear is the reset window itself, so RDY falls with RST.
    sg13g2_nor2_1  ready_set_gate   (.A(done),         .B(ready),   .Y(ready_n));
    sg13g2_nor2_1  ready_clear_gate (.A(reset_strobe), .B(ready_n), .Y(ready));

    // Output drivers
    // PRE_N, SAE, RST, WRS and TME are shared by all sixteen columns of the macro.
    // SAE has a buf_8 because its edge starts every column's latch and sets the access.
    // RST has a buf_4: on a buf_2 its edges took about 0.4 ns at ss, -40 C under the
    // sixteen columns' RSTB inverters, and in a mismatch sample the pull-downs saw a
    // pulse of 0.7 V that no longer reset the bitlines.
    sg13g2_buf_4 wle_driver   (.A(wordline_enable), .X(WLE));
    sg13g2_buf_4 pre_n_driver (.A(precharge_n),     .X(PRE_N));
    sg13g2_buf_8 sae_driver   (.A(sense_enable),    .X(SAE));
    sg13g2_buf_4 rst_driver   (.A(reset_strobe),    .X(RST));
    sg13g2_buf_2 wrs_driver   (.A(write_strobe),    .X(WRS));
    sg13g2_buf_4 tme_driver   (.A(test_enable),     .X(TME));
    sg13g2_nor2_2 q_driver    (.A(OUTB), .B(data_n), .Y(Q));
    sg13g2_buf_2 rdy_driver   (.A(ready),           .X(RDY));

endmodule


// A chain of STAGES delay cells of one kind (KIND = 1, 2 or 3 for sd1, sd2 or
// sd3). STAGES = 0 is a plain wire.
module sequencer_delay #(
    parameter int STAGES = 1,
    parameter int KIND   = 3
) (
    input  logic in,
    output logic out
);

    logic [STAGES:0] node;
    assign node[0] = in;

    for (genvar i = 0; i < STAGES; i++) begin : stage
        if (KIND == 1) begin : sd1
            sg13g2_dlygate4sd1_1 delay (.A(node[i]), .X(node[i+1]));
        end else if (KIND == 2) begin : sd2
            sg13g2_dlygate4sd2_1 delay (.A(node[i]), .X(node[i+1]));
        end else begin : sd3
            sg13g2_dlygate4sd3_1 delay (.A(node[i]), .X(node[i+1]));
        end
    end

    assign out = node[STAGES];

endmodule
