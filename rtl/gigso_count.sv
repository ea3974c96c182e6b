// gigso_count counts one arbiter against REF over a calibration sweep of Q samples.
// The sweep opens at the first sample after reset or restart in which both read 1,
// so it begins and ends between passes. In the falling phase of each pass we add +1
// while only REF reads 1 and -1 while only the arbiter does, which gives n_ref - n_k
// summed over the M passes. Once both read 0 the same difference goes into the
// 0-to-1 spacing until both read 1 again, and the sweep ends by reporting both sums.

`timescale 1ns / 1ps

module gigso_count #(
    parameter int Q = 249,
    parameter int WIDTH = 12
) (
    input  logic                    valid,
    input  logic                    rst_n,
    input  logic                    restart,
    input  logic                    arbiter_in,
    input  logic                    ref_in,

    // per sweep, held until the next sweep ends or a restart
    output logic signed [WIDTH-1:0] count,
    output logic signed [WIDTH-1:0] spacing,
    output logic                    done,
    output logic                    reversed,
    output logic                    overflow,

    // running values for short bench windows
    output logic signed [WIDTH-1:0] running_count,
    output logic                    seen,
    output logic                    sweeping
);

    localparam int IndexBits = $clog2(Q);
    localparam logic signed [WIDTH-1:0] Largest = {1'b0, {(WIDTH - 1){1'b1}}};
    localparam logic signed [WIDTH-1:0] Smallest = {1'b1, {(WIDTH - 1){1'b0}}};

    logic                    rising;
    logic [IndexBits-1:0]    index;
    logic signed [WIDTH-1:0] fall_sum;
    logic signed [WIDTH-1:0] rise_sum;
    logic                    saturated;

    // sample decode
    logic both_high, both_low, up, down;

    assign both_high = arbiter_in & ref_in;
    assign both_low  = ~arbiter_in & ~ref_in;
    assign up        = ref_in & ~arbiter_in;
    assign down      = arbiter_in & ~ref_in;

    // saturating step of the active sum
    logic signed [WIDTH-1:0] active, active_next;
    logic                    clipped;

    assign active = rising ? rise_sum : fall_sum;

    always_comb begin
        active_next = active;
        clipped = 1'b0;
        if (up) begin
            if (active == Largest) clipped = 1'b1;
            else active_next = active + 1'b1;
        end else if (down) begin
            if (active == Smallest) clipped = 1'b1;
            else active_next = active - 1'b1;
        end
    end

    logic signed [WIDTH-1:0] fall_next, rise_next;
    logic                    saturated_next;

    assign fall_next      = rising ? fall_sum : active_next;
    assign rise_next      = rising ? active_next : rise_sum;
    assign saturated_next = saturated | clipped;

    // reversed test
    // An arbiter within two steps of REF can show either value, because its count
    // is then as small as the spread of the release race. Magnitudes take one more
    // bit since the smallest count has no positive twin.
    logic [WIDTH:0] fall_magnitude, rise_magnitude;

    assign fall_magnitude = fall_next[WIDTH-1] ? -{1'b1, fall_next} : {1'b0, fall_next};
    assign rise_magnitude = rise_next[WIDTH-1] ? -{1'b1, rise_next} : {1'b0, rise_next};

    logic last;
    assign last = (index == IndexBits'(Q - 1));

    always_ff @(posedge valid or negedge rst_n) begin
        if (!rst_n) begin
            sweeping  <= 1'b0;
            rising    <= 1'b0;
            index     <= '0;
            fall_sum  <= '0;
            rise_sum  <= '0;
            saturated <= 1'b0;
            count     <= '0;
            spacing   <= '0;
            done      <= 1'b0;
            reversed  <= 1'b0;
            overflow  <= 1'b0;
        end else if (restart) begin
            sweeping  <= 1'b0;
            rising    <= 1'b0;
            index     <= '0;
            fall_sum  <= '0;
            rise_sum  <= '0;
            saturated <= 1'b0;
            count     <= '0;
            spacing   <= '0;
            done      <= 1'b0;
            reversed  <= 1'b0;
            overflow  <= 1'b0;
        end else if (!sweeping) begin
            done <= 1'b0;

            // open on both high
            if (both_high) begin
                sweeping  <= 1'b1;
                rising    <= 1'b0;
                index     <= IndexBits'(1);
                fall_sum  <= '0;
                rise_sum  <= '0;
                saturated <= 1'b0;
            end
        end else begin
            fall_sum  <= fall_next;
            rise_sum  <= rise_next;
            saturated <= saturated_next;

            // phase of the pass
            if (!rising && both_low) rising <= 1'b1;
            else if (rising && both_high) rising <= 1'b0;

            // sweep length
            if (last) begin
                sweeping <= 1'b0;
                index    <= '0;
                done     <= 1'b1;
                count    <= fall_next;
                spacing  <= rise_next;
                reversed <= rise_magnitude > fall_magnitude;
                overflow <= saturated_next;
            end else begin
                index <= index + 1'b1;
                done  <= 1'b0;
            end
        end
    end

    assign running_count = fall_sum;
    assign seen = rising;

endmodule
