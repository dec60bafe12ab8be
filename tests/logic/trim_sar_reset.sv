`timescale 1ns/1ps

// Reset test of the trim logic: no output may be unknown in reset or after it
module trim_sar_reset;

    int unknown_outputs = 0;
    int checks_run      = 0;

    localparam int Checks = 4 * 3 + 5;

    // One logic instance for each way the other inputs can sit while en is low
    reset_case #(.NAME("inputs_low"),  .LEVEL(1'b0), .CLOCKED(1)) inputs_low ();
    reset_case #(.NAME("inputs_high"), .LEVEL(1'b1), .CLOCKED(1)) inputs_high ();
    reset_case #(.NAME("inputs_x"),    .LEVEL(1'bx), .CLOCKED(1)) inputs_x ();
    reset_case #(.NAME("clock_stopped_inputs_x"), .LEVEL(1'bx), .CLOCKED(0)) clock_stopped ();
    reset_in_search in_search ();

    initial begin
        #4000000;

        // A check that never ran leaves the figure out, so the bench fails.
        if (checks_run != Checks)
            $display("ERROR: %0d of the %0d reset checks ran", checks_run, Checks);
        else
            $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

// Counts the output bits that are x or z and names them
module output_check (
    input logic [5:0] trim,
    input logic       cal,
    input logic       fb,
    input logic       ready,
    input logic       sample
);

    function automatic int unknown(input string where);
        logic [9:0] outputs;
        int         count;
        string      names[10] = '{"sample", "ready", "fb", "cal",
                                  "trim[0]", "trim[1]", "trim[2]", "trim[3]", "trim[4]", "trim[5]"};
        outputs = {trim, cal, fb, ready, sample};
        count   = 0;
        for (int i = 0; i < 10; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                count++;
                $display("UNKNOWN %s: %s is %b", where, names[i], outputs[i]);
            end
        end
        trim_sar_reset.checks_run++;
        return count;
    endfunction

endmodule

// en low from time 0 with the other inputs at LEVEL, then released with known inputs
module reset_case #(
    parameter string NAME    = "case",
    parameter logic  LEVEL   = 1'b0,
    parameter bit    CLOCKED = 1
) ();

    logic       clk = 1'b0;
    logic       en;
    logic       bias_ok;
    logic       start;
    logic       cmp;
    logic       trk;
    logic [5:0] trim;
    logic       cal;
    logic       fb;
    logic       ready;
    logic       sample;
    bit         clock_on;

    trim_sar logic_under_test (.*);

    output_check outputs (.*);

    initial clock_on = CLOCKED;

    always #250 if (clock_on) clk = ~clk;

    initial begin
        en      = 1'b0;
        bias_ok = LEVEL;
        start   = LEVEL;
        cmp     = LEVEL;
        trk     = LEVEL;

        // A few cycles into reset
        #2100;
        trim_sar_reset.unknown_outputs += outputs.unknown({NAME, ", in reset"});

        // Inputs known again, clock running, en and bias_ok up
        clock_on = 1'b1;
        start    = 1'b0;
        cmp      = 1'b1;
        trk      = 1'b0;
        #1000;
        en = 1'b1;
        #300;
        bias_ok = 1'b1;

        // After reset, in the hold-off
        #3000;
        trim_sar_reset.unknown_outputs += outputs.unknown({NAME, ", after reset"});

        // trk running from here on, and a start edge
        fork
            forever begin
                #137 trk = 1'b1;
                #400 trk = 1'b0;
                #463;
            end
        join_none
        #2000;
        start = 1'b1;
        #100;
        start = 1'b0;
        #2000;
        trim_sar_reset.unknown_outputs += outputs.unknown({NAME, ", with trk and start after reset"});
    end

endmodule

// en dropped in the middle of a search, with every other input unknown while it is low
module reset_in_search ();

    logic       clk = 1'b0;
    logic       en;
    logic       bias_ok;
    logic       start;
    logic       cmp;
    logic       trk;
    logic [5:0] trim;
    logic       cal;
    logic       fb;
    logic       ready;
    logic       sample;

    trim_sar logic_under_test (.*);

    output_check outputs (.*);

    always #250 clk = ~clk;

    // Comparator that alternates its answers, so that the search sets some bits
    always @(posedge fb) cmp = ~cmp;

    initial begin
        en      = 1'b0;
        bias_ok = 1'b0;
        start   = 1'b0;
        cmp     = 1'b0;
        trk     = 1'b0;
        #1000;
        en      = 1'b1;
        bias_ok = 1'b1;

        // Search to its third decision and then to the end
        wait (trim[3] === 1'b1);
        #10000;
        trim_sar_reset.unknown_outputs += outputs.unknown("in_search, during the search");
        wait (ready === 1'b1);
        trim_sar_reset.unknown_outputs += outputs.unknown("in_search, after the first search");

        // A start across two clk edges, so that this test does not rest on the start capture
        start = 1'b1;
        #1200;
        start = 1'b0;
        wait (ready === 1'b0);
        wait (trim[4] === 1'b1 && fb === 1'b0);
        #3000;

        // en low in the repeated search, the other inputs unknown
        en      = 1'b0;
        bias_ok = 1'bx;
        start   = 1'bx;
        cmp     = 1'bx;
        trk     = 1'bx;
        #2100;
        trim_sar_reset.unknown_outputs += outputs.unknown("in_search, in reset");

        bias_ok = 1'b1;
        start   = 1'b0;
        cmp     = 1'b1;
        trk     = 1'b0;
        #1000;
        en = 1'b1;
        #3000;
        trim_sar_reset.unknown_outputs += outputs.unknown("in_search, after reset");
        wait (ready === 1'b1);
        trim_sar_reset.unknown_outputs += outputs.unknown("in_search, after the search that follows");
    end

endmodule
