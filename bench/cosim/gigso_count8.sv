// Eight gigso_count copies against one REF, for ngspice d_cosim benches.

`timescale 1ps / 1ps

// d_cosim maps the first node of each list to the MSB of its vector, so the bits
// below follow the node order [valid rst_n restart code0 .. code7 ref report] and
// [seen0 .. seen7]. The time unit must stay 1 ps because the co-simulator steps
// Icarus in whole time units, and a coarser unit can merge a CODE change with
// its VALID edge.
module gigso_count8 (
    input  wire [12:0] pins,
    output wire [7:0]  seen
);

    // The bridges pass a ramp through x, and 0 -> x -> 1 would be two rising
    // edges, so every bit is read as 1 only when it is a clean 1.
    wire valid   = pins[12] === 1'b1;
    wire rst_n   = pins[11] === 1'b1;
    wire restart = pins[10] === 1'b1;
    wire ref_bit = pins[1] === 1'b1;
    wire report  = pins[0] === 1'b1;

    wire [7:0] code;
    wire [7:0] seen_flag;

    for (genvar k = 0; k < 8; k++) begin : g_pins
        assign code[k] = pins[9 - k] === 1'b1;
        assign seen[7 - k] = seen_flag[k];
    end

    // power-on reset
    // The co-simulator sets every input to 0 at start without an edge, so a bench
    // that holds rst_n low from time 0 would leave the counters unknown. We force
    // one falling edge of the counters' reset at 1 ps.
    logic [1:0] boot = 2'd1;
    initial begin
        #1 boot = 2'd2;
        #1 boot = 2'd0;
    end
    wire counter_rst_n = (boot == 2'd0) ? rst_n : (boot == 2'd1);

    logic signed [11:0] running [8];

    for (genvar k = 0; k < 8; k++) begin : g_count
        gigso_count counter (
            .valid(valid), .rst_n(counter_rst_n), .restart(restart),
            .arbiter_in(code[k]), .ref_in(ref_bit),
            .count(), .spacing(), .done(), .reversed(), .overflow(),
            .running_count(running[k]), .seen(seen_flag[k]), .sweeping()
        );
    end

    // window report
    // ngspice ends its progress lines with a bare carriage return, so we start
    // each report on a fresh line to keep the first figure at a line start.
    integer window = 0;

    always @(posedge report) begin
        $display("");
        for (int k = 0; k < 8; k++) begin
            $display("w%0d_count%0d = %0d", window, k, running[k]);
            $display("w%0d_seen%0d = %0d", window, k, seen_flag[k]);
        end
        $fflush();
        window = window + 1;
    end

endmodule
