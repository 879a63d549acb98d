// Power-up test of the sequencer from all unknown, counting outputs still unknown after the first access
`timescale 1ns/1ps

module sequencer_reset;

    parameter string DELAY_FILE = "tests/logic/dlygate4sd3_typ.sdf";

    localparam real PERIOD = 10.0;
    localparam real HIGH   = 5.0;
    localparam real SETUP  = 3.0;
    localparam real EDGE   = 0.5;
    localparam int  OUTPUTS = 13;

    logic       CLK;
    // the sequencer, the column stand-in and the delay annotation
    `include "harness.svh"

    // Unknown outputs, each bit counted once
    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] unknown = '0;
    logic               watching = 1'b0;

    assign outputs = {A_R, WLE, PRE_N, SAE, RST, WRS, D_R, TME, Q, RDY};

    function automatic string output_name(input int bit_index);
        string names [OUTPUTS] = '{"RDY", "Q", "TME", "D_R", "WRS", "RST", "SAE", "PRE_N",
                                   "WLE", "A_R[0]", "A_R[1]", "A_R[2]", "A_R[3]"};
        return names[bit_index];
    endfunction

    task automatic look();
        for (int i = 0; i < OUTPUTS; i++) begin
            if ((outputs[i] === 1'bx || outputs[i] === 1'bz) && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("UNKNOWN %s is %b at %0.2f ns", output_name(i), outputs[i], $realtime);
            end
        end
    endtask

    always @(outputs) if (watching) look();

    // RDY has no reset pin either, so the first edge's reset window must set it low.
    task automatic first_edge();
        #(SETUP + EDGE);
        if (RDY !== 1'b0 && !unknown[0]) begin
            unknown[0] = 1'b1;
            $display("UNKNOWN RDY is %b after the first clock edge", RDY);
        end
    endtask

    task automatic cycle(input logic we, input logic tm, input logic [3:0] where, input logic bit_in,
                         input logic sensed);
        CLK = 1'b0;
        A = where;
        WE = we;
        D = bit_in;
        TM = tm;
        decision = sensed;
        #(SETUP);
        CLK = 1'b1;
        #(HIGH);
        CLK = 1'b0;
        #(PERIOD - HIGH - SETUP);
    endtask

    initial begin
        // everything unknown for one period
        #(PERIOD);

        // a read that senses 1, then a test firing that senses 0
        fork
            cycle(1'b0, 1'b0, 4'd6, 1'b1, 1'b1);
            first_edge();
        join
        watching = 1'b1;
        look();
        cycle(1'b0, 1'b1, 4'd9, 1'b0, 1'b0);
        #(SETUP);
        look();

        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
