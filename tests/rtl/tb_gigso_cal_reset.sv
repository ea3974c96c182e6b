// Reset test of gigso_cal: every output must be known after reset, whatever VALID and CAL do.

`timescale 1ns / 1ps

module tb_gigso_cal_reset;

    logic valid = 1'b0;
    logic rst_n;
    logic cal = 1'b0;
    logic go = 1'b0;
    logic [7:0] sweeps = 8'd4;
    logic [7:0] code = 8'hxx;
    logic ref_in = 1'bx;

    logic refsel, busy, record_valid, record_refsel, record_reversed, record_overflow;
    logic [2:0] record_arbiter;
    logic signed [11:0] record_count, record_spacing;

    gigso_cal dut (
        .valid(valid), .rst_n(rst_n), .cal(cal), .go(go), .sweeps(sweeps),
        .code(code), .ref_in(ref_in), .refsel(refsel), .busy(busy),
        .record_valid(record_valid), .record_arbiter(record_arbiter), .record_refsel(record_refsel),
        .record_count(record_count), .record_spacing(record_spacing),
        .record_reversed(record_reversed), .record_overflow(record_overflow)
    );

    wire [34:0] outputs = {refsel, busy, record_valid, record_refsel, record_reversed, record_overflow,
                           record_arbiter, record_count, record_spacing};

    integer unknowns = 0;
    integer checks = 0;

    task automatic check(input string when);
        checks++;
        if ($isunknown(outputs)) begin
            unknowns++;
            $display("unknown output %s: %b", when, outputs);
        end
    endtask

    // VALID at 7 ns, as SCLK = oscA / 7
    task automatic pulses(input int n);
        repeat (n) begin
            #3.5 valid = 1'b1;
            #3.5 valid = 1'b0;
        end
    endtask

    initial begin
        // reset from power-up with VALID still and the macro's outputs unknown
        #0.5 rst_n = 1'b0;
        #0.5 check("in reset, VALID low");
        pulses(3);
        check("in reset, VALID running, CAL low");
        cal = 1'b1;
        pulses(3);
        check("in reset, VALID running, CAL high");

        // released with CAL low, then high with unknown samples
        rst_n = 1'b1;
        pulses(2);
        check("after reset, CAL low");
        go = 1'b1;
        pulses(2);
        check("after reset, CAL high, go, samples unknown");

        // reset again in mid-run with known samples
        code = 8'h00;
        ref_in = 1'b0;
        pulses(20);
        rst_n = 1'b0;
        #1 check("reset in mid-run");
        pulses(2);
        check("reset in mid-run, VALID running");

        $display("checks = %0d", checks);
        $display("logic.reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
