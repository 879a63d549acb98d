// Self-checking testbench of the sequencer against a reference model of its accesses
`timescale 1ns/1ps

module sequencer_bench;

    parameter string DELAY_FILE = "tests/logic/dlygate4sd3_typ.sdf";

    // Clock and checking margins
    localparam real PERIOD    = 10.0;
    localparam real HIGH      = 5.0;
    localparam real SETUP     = 3.0;  // inputs change this long before the rising edge
    localparam real EDGE      = 0.5;  // a control driven from the clock itself moves within this
    localparam real SKEW      = 0.1;  // two controls taken from one tap
    localparam real MIN_WIDTH = 0.1;
    localparam real RESOLVE   = 0.3;  // the stand-in's decision after SAE rises
    localparam real LATE      = 0.6;  // latest random decision, inside the read's sense window
    localparam int  RANDOM_ACCESSES = 240;

    typedef enum int {READ, WRITE, TEST} mode_t;

    logic       CLK = 1'b0;
    // the sequencer, the column stand-in and the delay annotation
    `include "harness.svh"

    // Reference model
    logic  memory [16];
    logic  expected_q = 1'bx;
    int    failures = 0;
    int    accesses = 0;

    // Access under check
    mode_t      mode;
    logic [3:0] address;
    logic       data;
    logic       started = 1'b0;

    // Edges of each control in the current cycle, in ns from the rising edge
    typedef enum int {C_RST, C_PRE_N, C_WLE, C_SAE, C_WRS, C_TME, C_RDY, CONTROLS} control_t;
    real edge_time;
    int  rises    [CONTROLS];
    int  falls    [CONTROLS];
    int  unknowns [CONTROLS];
    real rise_at  [CONTROLS];
    real fall_at  [CONTROLS];

    int  address_changes, data_changes, q_changes;
    logic q_at_edge;
    real last_address_change, last_data_change, first_q_change, last_q_change, decided_at;

    function automatic real now();
        return $realtime - edge_time;
    endfunction

    task automatic note(input control_t control, input logic value);
        if (value === 1'b1) begin
            rises[control]++;
            rise_at[control] = now();
        end else if (value === 1'b0) begin
            falls[control]++;
            fall_at[control] = now();
        end else begin
            unknowns[control]++;
        end
    endtask

    always @(RST)   note(C_RST, RST);
    always @(PRE_N) note(C_PRE_N, PRE_N);
    always @(WLE)   note(C_WLE, WLE);
    always @(SAE)   note(C_SAE, SAE);
    always @(WRS)   note(C_WRS, WRS);
    always @(TME)   note(C_TME, TME);
    always @(RDY)   note(C_RDY, RDY);

    always @(A_R) begin
        address_changes++;
        last_address_change = now();
    end

    always @(D_R) begin
        data_changes++;
        last_data_change = now();
    end

    always @(Q) begin
        if (q_changes == 0) first_q_change = now();
        q_changes++;
        last_q_change = now();
    end

    // the sense amplifier's decision, as the stand-in gives it
    always @(posedge OUT or posedge OUTB) decided_at = now();

    task automatic clear_records();
        for (int i = 0; i < CONTROLS; i++) begin
            rises[i] = 0;
            falls[i] = 0;
            unknowns[i] = 0;
            rise_at[i] = -1.0;
            fall_at[i] = -1.0;
        end
        address_changes = 0;
        data_changes = 0;
        q_changes = 0;
        decided_at = -1.0;
        q_at_edge = Q;
    endtask

    // Checks
    function automatic string mode_name(input mode_t which);
        case (which)
            READ:    return "read";
            WRITE:   return "write";
            default: return "test firing";
        endcase
    endfunction

    function automatic string control_name(input control_t control);
        case (control)
            C_RST:   return "RST";
            C_PRE_N: return "PRE_N";
            C_WLE:   return "WLE";
            C_SAE:   return "SAE";
            C_WRS:   return "WRS";
            C_TME:   return "TME";
            default: return "RDY";
        endcase
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 50)
            $display("FAIL access %0d (%s, address %0d, at %0.2f ns): %s",
                     accesses, mode_name(mode), address, edge_time, what);
    endtask

    task automatic expect_true(input bit condition, input string what);
        if (!condition) fail(what);
    endtask

    // One pulse, high for an active-high control and low for PRE_N and RDY
    task automatic expect_pulse(input control_t control, input bit active_low);
        real width;
        string name = control_name(control);
        if (rises[control] != 1 || falls[control] != 1 || unknowns[control] != 0) begin
            fail($sformatf("%s moved %0d up, %0d down and %0d to unknown, not one pulse",
                           name, rises[control], falls[control], unknowns[control]));
            return;
        end
        width = active_low ? rise_at[control] - fall_at[control] : fall_at[control] - rise_at[control];
        if (width < MIN_WIDTH)
            fail($sformatf("%s pulse is %0.3f ns wide", name, width));
    endtask

    task automatic expect_quiet(input control_t control);
        if (rises[control] != 0 || falls[control] != 0 || unknowns[control] != 0)
            fail($sformatf("%s moved in a %s", control_name(control), mode_name(mode)));
    endtask

    task automatic expect_order(input string what, input real earlier, input real later, input real slack);
        if (later < earlier - slack)
            fail($sformatf("%s (%0.3f ns against %0.3f ns)", what, later, earlier));
    endtask

    task automatic check_access();
        // The first read after power-up compares the new bit with an unknown Q,
        // so RDY passes through unknown in the time step where Q settles.
        if (q_at_edge === 1'bx && mode == READ) unknowns[C_RDY] = 0;

        // every mode: reset and restore from the edge, address and data registered
        expect_pulse(C_RST, 0);
        expect_pulse(C_PRE_N, 1);
        expect_pulse(C_RDY, 1);
        expect_true(rise_at[C_RST] >= 0 && rise_at[C_RST] <= EDGE, "RST does not rise at the clock edge");
        expect_true(fall_at[C_PRE_N] >= 0 && fall_at[C_PRE_N] <= EDGE, "PRE_N does not fall at the clock edge");
        expect_true(fall_at[C_RDY] >= 0 && fall_at[C_RDY] <= EDGE, "RDY does not fall at the clock edge");
        expect_order("PRE_N released before the reset ends", fall_at[C_RST] + MIN_WIDTH, rise_at[C_PRE_N], 0.0);
        expect_true(A_R === address, $sformatf("A_R is %b", A_R));
        expect_true(D_R === data, $sformatf("D_R is %b", D_R));
        expect_true(address_changes == 0 || last_address_change <= EDGE, "A_R changes late in the cycle");
        expect_true(data_changes == 0 || last_data_change <= EDGE, "D_R changes late in the cycle");

        case (mode)
            READ: begin
                expect_pulse(C_WLE, 0);
                expect_pulse(C_SAE, 0);
                expect_quiet(C_WRS);
                expect_quiet(C_TME);
                expect_order("WLE rises before PRE_N is released", rise_at[C_PRE_N], rise_at[C_WLE], SKEW);
                expect_order("SAE rises before the wordline closes", fall_at[C_WLE], rise_at[C_SAE], SKEW);
                expect_true(decided_at >= 0, "the sense amplifier did not decide");
                expect_order("RDY rises before the sense amplifier decides", decided_at, rise_at[C_RDY], 0.0);
                expect_true(rise_at[C_RDY] <= decided_at + SKEW, "RDY does not rise with the decision");
                expect_order("RDY rises after SAE falls", rise_at[C_RDY], fall_at[C_SAE], 0.0);
                expect_true(fall_at[C_SAE] < HIGH, "SAE still high when the clock falls");
            end
            WRITE: begin
                expect_pulse(C_WLE, 0);
                expect_pulse(C_WRS, 0);
                expect_quiet(C_SAE);
                expect_quiet(C_TME);
                expect_order("WLE rises before PRE_N is released", rise_at[C_PRE_N], rise_at[C_WLE], SKEW);
                expect_true(rise_at[C_WRS] >= rise_at[C_WLE] - SKEW && rise_at[C_WRS] <= rise_at[C_WLE] + SKEW,
                            "WRS does not open with WLE");
                expect_true(fall_at[C_WRS] >= fall_at[C_WLE] - SKEW && fall_at[C_WRS] <= fall_at[C_WLE] + SKEW,
                            "WRS does not close with WLE");
                expect_true(rise_at[C_RDY] >= fall_at[C_WLE] - SKEW && rise_at[C_RDY] <= fall_at[C_WLE] + SKEW,
                            "RDY does not rise as the wordline closes");
                expect_true(rise_at[C_RDY] < HIGH, "RDY still low when the clock falls");
            end
            TEST: begin
                expect_pulse(C_TME, 0);
                expect_pulse(C_SAE, 0);
                expect_quiet(C_WLE);
                expect_quiet(C_WRS);
                expect_order("TME rises before the reset ends", fall_at[C_RST], rise_at[C_TME], SKEW);
                expect_order("PRE_N released as TME rises", rise_at[C_TME] + MIN_WIDTH, rise_at[C_PRE_N], 0.0);
                expect_order("SAE fires as TME rises", rise_at[C_TME] + MIN_WIDTH, rise_at[C_SAE], 0.0);
                expect_order("SAE fires before PRE_N is released", rise_at[C_PRE_N], rise_at[C_SAE], SKEW);
                expect_true(fall_at[C_SAE] >= HIGH && fall_at[C_SAE] <= HIGH + EDGE,
                            "SAE is not held until the clock falls");
                expect_true(rise_at[C_RDY] >= HIGH && rise_at[C_RDY] <= HIGH + EDGE,
                            "RDY does not rise with the falling clock");
            end
        endcase

        // Q changes only while the sense amplifier decides, and never in a write.
        // The kit's cell models have no delay, so Q and RDY can move in the same
        // time step; Q must then have moved first, and never after RDY's rise.
        if (mode == WRITE) begin
            expect_true(q_changes == 0, "Q changes in a write");
        end else if (q_changes != 0) begin
            expect_true(first_q_change >= rise_at[C_SAE] && last_q_change <= fall_at[C_SAE] + EDGE,
                        "Q changes outside the sense window");
            expect_order("Q changes after RDY rises", last_q_change, rise_at[C_RDY], 0.0);
        end
        if (expected_q !== 1'bx)
            expect_true(Q === expected_q, $sformatf("Q is %b, %b expected", Q, expected_q));
    endtask

    // One access. Its inputs are set 3 ns before its rising edge, while the
    // previous access is still in its cycle, so that access is checked just
    // before this edge.
    task automatic access(input logic we, input logic tm, input logic [3:0] where,
                          input logic bit_in, input logic test_bit, input real resolve = RESOLVE);
        A  = where;
        WE = we;
        D  = bit_in;
        TM = tm;
        decision = tm ? test_bit : memory[where];
        #(SETUP - 0.01);
        finish_access();
        #0.01;
        column.resolve_ns = resolve;

        clear_records();
        if (tm)      mode = TEST;
        else if (we) mode = WRITE;
        else         mode = READ;
        address = where;
        data = bit_in;
        edge_time = $realtime;
        started = 1'b1;
        CLK = 1'b1;
        #(HIGH);
        CLK = 1'b0;
        #(PERIOD - HIGH - SETUP);

        case (mode)
            READ:  expected_q = memory[where];
            WRITE: memory[where] = bit_in;
            TEST:  expected_q = test_bit;
        endcase
    endtask

    task automatic finish_access();
        if (started) begin
            check_access();
            accesses++;
        end
    endtask

    task automatic read(input logic [3:0] where, input real resolve = RESOLVE);
        access(1'b0, 1'b0, where, $urandom % 2, 1'bx, resolve);
    endtask

    task automatic write(input logic [3:0] where, input logic bit_in);
        access(1'b1, 1'b0, where, bit_in, 1'bx);
    endtask

    task automatic fire(input logic test_bit, input logic we = 1'b0);
        access(we, 1'b1, $urandom % 16, $urandom % 2, test_bit);
    endtask

    initial begin
        int pick;

        A = 4'd0;
        WE = 1'b0;
        D = 1'b0;
        TM = 1'b0;
        for (int i = 0; i < 16; i++) memory[i] = 1'bx;

        // idle until the delay chain has settled from power-up
        #(PERIOD);

        // fill with both data values, read back
        for (int i = 0; i < 16; i++) write(i, i[0] ^ i[2]);
        for (int i = 0; i < 16; i++) read(i);

        // every change of mode, over several addresses
        write(4'd3, 1'b1);
        read(4'd3);          // write to read
        read(4'd12);         // read to read
        fire(1'b1);          // read to test
        fire(1'b0);          // test to test
        write(4'd12, 1'b1);  // test to write
        write(4'd7, 1'b0);   // write to write
        fire(1'b1);          // write to test
        read(4'd12);         // test to read
        write(4'd3, 1'b0);   // read to write
        fire(1'b0);
        read(4'd7);
        read(4'd3);
        read(4'd3, LATE);    // a slow decision, Q unchanged
        read(4'd12, LATE);   // a slow decision that changes Q
        fire(1'b1, 1'b1);    // TM wins over WE: no write
        read(4'd0);
        fire(1'b0);
        fire(1'b1);

        // random accesses
        for (int i = 0; i < RANDOM_ACCESSES; i++) begin
            pick = $urandom % 10;
            if (pick < 4)      read($urandom % 16, 0.05 + ($urandom % 56) * 0.01);
            else if (pick < 8) write($urandom % 16, $urandom % 2);
            else               fire($urandom % 2, $urandom % 2);
        end

        #(SETUP - 0.01);
        finish_access();
        $display("checked %0d accesses", accesses);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
