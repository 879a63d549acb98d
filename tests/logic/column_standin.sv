// Sense amplifier outputs as the sequencer sees them, for the logic testbenches
`timescale 1ns/1ps

module column_standin #(
    parameter real RESOLVE_NS = 0.3
) (
    input  logic SAE,
    input  logic decision,
    output logic OUT,
    output logic OUTB
);

    // a testbench may set its own decision time for each access
    real resolve_ns = RESOLVE_NS;

    // OUT and OUTB are NOR gates of the latch nodes with SAEB, so both stay
    // low while SAE is low and follow an unknown SAE as unknown.
    always @(SAE) begin
        if (SAE === 1'b1) begin
            #(resolve_ns);
            if (SAE === 1'b1) begin
                OUT  = decision;
                OUTB = !decision;
            end
        end else if (SAE === 1'b0) begin
            OUT  = 1'b0;
            OUTB = 1'b0;
        end else begin
            OUT  = 1'bx;
            OUTB = 1'bx;
        end
    end

endmodule
