// Eight gigso_count copies against one REF for the full sweep bench, with the sample stream and SCLK check.

`timescale 1ps / 1ps

// The pins follow the node order [valid rst_n restart code0 .. code7 ref report
// sclk], first node at the MSB, as in gigso_count8. The time unit stays 1 ps for
// the same reason: a coarser unit can merge a CODE change with its VALID edge.
module gigso_sweep8 (
    input  wire [13:0] pins,
    output wire [7:0]  seen
);

    // clean ones only, see gigso_count8
    wire valid   = pins[13] === 1'b1;
    wire rst_n   = pins[12] === 1'b1;
    wire restart = pins[11] === 1'b1;
    wire ref_bit = pins[2] === 1'b1;
    wire report  = pins[1] === 1'b1;
    wire sclk    = pins[0] === 1'b1;

    wire [7:0] code;
    wire [7:0] seen_flag;

    for (genvar k = 0; k < 8; k++) begin : g_pins
        assign code[k] = pins[10 - k] === 1'b1;
        assign seen[7 - k] = seen_flag[k];
    end

    // power-on reset, as in gigso_count8
    logic [1:0] boot = 2'd1;
    initial begin
        #1 boot = 2'd2;
        #1 boot = 2'd0;
    end
    wire counter_rst_n = (boot == 2'd0) ? rst_n : (boot == 2'd1);

    logic signed [11:0] count [8];
    logic signed [11:0] spacing [8];
    wire [7:0] done, reversed, overflow;

    for (genvar k = 0; k < 8; k++) begin : g_count
        gigso_count counter (
            .valid(valid), .rst_n(counter_rst_n), .restart(restart),
            .arbiter_in(code[k]), .ref_in(ref_bit),
            .count(count[k]), .spacing(spacing[k]), .done(done[k]),
            .reversed(reversed[k]), .overflow(overflow[k]),
            .running_count(), .seen(seen_flag[k]), .sweeping()
        );
    end

    integer window = 0;
    integer samples = 0;
    integer ended [8];

    initial for (int k = 0; k < 8; k++) ended[k] = 0;

    for (genvar k = 0; k < 8; k++) begin : g_ended
        always @(posedge done[k]) ended[k] = ended[k] + 1;
    end

    // sample stream
    // Each VALID after the restart prints CODE7 down to CODE0 and then REF, as
    // gigso_count takes them. ngspice ends its progress lines with a bare carriage
    // return, so the bench reads these lines by their numbered names.
    always @(posedge valid or negedge counter_rst_n)
        if (!counter_rst_n || restart) begin
            samples = 0;
            for (int k = 0; k < 8; k++) ended[k] = 0;
        end else begin
            samples = samples + 1;
            $display("w%0d_sample%0d = %b%b", window, samples, code, ref_bit);
        end

    // VALIDs per SCLK cycle
    // Every SCLK cycle after the restart must give exactly one VALID before the
    // next SCLK edge. A cycle with none lost its sample, and one with two took a
    // late VALID of the cycle before.
    integer cycles = 0;
    integer in_cycle = 0;
    integer lost = 0;
    integer doubled = 0;
    integer first_lost = 0;

    task automatic close_cycle();
        if (in_cycle == 0) begin
            lost = lost + 1;
            if (first_lost == 0) first_lost = cycles;
            $display("w%0d_lost_cycle%0d = %0d", window, lost, cycles);
        end
        if (in_cycle > 1) doubled = doubled + 1;
    endtask

    always @(posedge valid)
        if (counter_rst_n && !restart) in_cycle = in_cycle + 1;

    always @(posedge sclk or negedge counter_rst_n)
        if (!counter_rst_n || restart) begin
            cycles = 0;
            in_cycle = 0;
            lost = 0;
            doubled = 0;
            first_lost = 0;
        end else begin
            if (cycles > 0) close_cycle();
            cycles = cycles + 1;
            in_cycle = 0;
        end

    // window report
    always @(posedge report) begin
        if (cycles > 0) close_cycle();
        $display("");
        for (int k = 0; k < 8; k++) begin
            $display("w%0d_sweeps%0d = %0d", window, k, ended[k]);
            $display("w%0d_sweep_count%0d = %0d", window, k, count[k]);
            $display("w%0d_sweep_spacing%0d = %0d", window, k, spacing[k]);
            $display("w%0d_sweep_reversed%0d = %0d", window, k, reversed[k]);
            $display("w%0d_sweep_overflow%0d = %0d", window, k, overflow[k]);
        end
        $display("w%0d_samples = %0d", window, samples);
        $display("w%0d_cycles = %0d", window, cycles);
        $display("w%0d_lost = %0d", window, lost);
        $display("w%0d_doubled = %0d", window, doubled);
        $display("w%0d_first_lost = %0d", window, first_lost);
        $fflush();
        window = window + 1;
    end

endmodule
