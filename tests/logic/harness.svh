// The sequencer and the column stand-in around it, with the delay cells annotated; CLK comes from the bench
    logic [3:0] A;
    logic       WE, D, TM;
    logic       OUT, OUTB;
    logic [3:0] A_R;
    logic       WLE, PRE_N, SAE, RST, WRS, D_R, TME, Q, RDY;
    logic       decision;

    sequencer dut (
        .CLK(CLK), .A(A), .WE(WE), .D(D), .TM(TM), .OUT(OUT), .OUTB(OUTB),
        .A_R(A_R), .WLE(WLE), .PRE_N(PRE_N), .SAE(SAE), .RST(RST), .WRS(WRS),
        .D_R(D_R), .TME(TME), .Q(Q), .RDY(RDY)
    );

    column_standin column (.SAE(SAE), .decision(decision), .OUT(OUT), .OUTB(OUTB));

    `include "delays.svh"
