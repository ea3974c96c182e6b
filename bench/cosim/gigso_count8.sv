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
    wire restart_pin = pins[10] === 1'b1;
    wire ref_bit = pins[1] === 1'b1;
    wire report  = pins[0] === 1'b1;

    wire [7:0] code;
    wire [7:0] seen_flag;

    // restart request
    // A pulse on the restart pin is served by the next VALID edge, so the bench
    // can place it between windows without knowing how long VALID takes at the
    // corner. The counters' restart is synchronous, so that VALID is not counted.
    logic restart_asked = 1'b0;
    logic restart_served = 1'b0;
    always @(posedge restart_pin) restart_asked <= ~restart_asked;
    always @(posedge valid) restart_served <= restart_asked;
    wire restart = restart_asked != restart_served;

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
    logic signed [11:0] count [8];
    logic signed [11:0] spacing [8];
    wire [7:0] done, reversed, overflow;

    for (genvar k = 0; k < 8; k++) begin : g_count
        gigso_count counter (
            .valid(valid), .rst_n(counter_rst_n), .restart(restart),
            .arbiter_in(code[k]), .ref_in(ref_bit),
            .count(count[k]), .spacing(spacing[k]), .done(done[k]),
            .reversed(reversed[k]), .overflow(overflow[k]),
            .running_count(running[k]), .seen(seen_flag[k]), .sweeping()
        );
    end

    // samples and sweeps ended since the last restart
    // done can't rise on a restart edge, because the counters clear it there.
    integer samples = 0;
    integer ended [8];

    initial for (int k = 0; k < 8; k++) ended[k] = 0;

    for (genvar k = 0; k < 8; k++) begin : g_ended
        always @(posedge done[k]) ended[k] = ended[k] + 1;
    end

    always @(posedge valid or negedge counter_rst_n)
        if (!counter_rst_n || restart) begin
            samples = 0;
            for (int k = 0; k < 8; k++) ended[k] = 0;
        end else begin
            samples = samples + 1;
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

        // the last full sweep, for the sweep bench
        for (int k = 0; k < 8; k++) begin
            $display("w%0d_sweeps%0d = %0d", window, k, ended[k]);
            $display("w%0d_sweep_count%0d = %0d", window, k, count[k]);
            $display("w%0d_sweep_spacing%0d = %0d", window, k, spacing[k]);
            $display("w%0d_sweep_reversed%0d = %0d", window, k, reversed[k]);
            $display("w%0d_sweep_overflow%0d = %0d", window, k, overflow[k]);
        end
        $display("w%0d_samples = %0d", window, samples);
        $fflush();
        window = window + 1;
    end

endmodule
