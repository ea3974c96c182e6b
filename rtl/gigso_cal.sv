// gigso_cal steps one gigso_count through A0 to A7, each against REF1 and then
// REF2, for a programmed number of sweeps per step, and drives REFSEL. Each
// finished sweep is held in the record registers with its arbiter and REFSEL,
// and record_valid marks the one VALID cycle in which a new record appears.
// VALID clocks the logic only while CAL is high. The enable is latched while
// VALID is low, so CAL changing with the oscillators running gives no runt edge.

`timescale 1ns / 1ps

module gigso_cal #(
    parameter int Q = 249,
    parameter int WIDTH = 12
) (
    input  logic                    valid,
    input  logic                    rst_n,
    input  logic                    cal,
    input  logic                    go,
    input  logic [7:0]              sweeps,
    input  logic [7:0]              code,
    input  logic                    ref_in,

    output logic                    refsel,
    output logic                    busy,

    // last finished sweep
    output logic                    record_valid,
    output logic [2:0]              record_arbiter,
    output logic                    record_refsel,
    output logic signed [WIDTH-1:0] record_count,
    output logic signed [WIDTH-1:0] record_spacing,
    output logic                    record_reversed,
    output logic                    record_overflow
);

    // clock gate
    logic enable;
    logic clock;

    always_latch begin
        if (!rst_n) enable = 1'b0;
        else if (!valid) enable = cal;
    end

    assign clock = valid & enable;

    // counter
    logic [2:0] arbiter;
    logic       restart;

    logic signed [WIDTH-1:0] count, spacing;
    logic                    done, reversed, overflow;

    gigso_count #(.Q(Q), .WIDTH(WIDTH)) counter (
        .valid(clock), .rst_n(rst_n), .restart(restart),
        .arbiter_in(code[arbiter]), .ref_in(ref_in),
        .count(count), .spacing(spacing), .done(done),
        .reversed(reversed), .overflow(overflow),
        .running_count(), .seen(), .sweeping()
    );

    // sequence
    // A step changes REFSEL or the arbiter and restarts the counter on the next
    // VALID, which drops that VALID's sample. The new sweep then opens at the
    // first sample after it in which both read 1.
    logic [7:0] swept;
    logic       last_step;
    logic       sweep_end;

    assign last_step = (arbiter == 3'd7) && refsel;
    assign sweep_end = busy && done && !restart;

    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            busy    <= 1'b0;
            arbiter <= '0;
            refsel  <= 1'b0;
            swept   <= '0;
            restart <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (!busy) begin
                if (go && sweeps != 0) begin
                    busy    <= 1'b1;
                    arbiter <= '0;
                    refsel  <= 1'b0;
                    swept   <= '0;
                    restart <= 1'b1;
                end
            end else if (sweep_end) begin
                if (swept + 8'd1 == sweeps) begin
                    swept   <= '0;
                    restart <= 1'b1;
                    if (last_step) begin
                        busy    <= 1'b0;
                        refsel  <= 1'b0;
                        arbiter <= '0;
                    end else begin
                        refsel  <= ~refsel;
                        arbiter <= refsel ? arbiter + 3'd1 : arbiter;
                    end
                end else begin
                    swept <= swept + 8'd1;
                end
            end
        end
    end

    // records
    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            record_valid    <= 1'b0;
            record_arbiter  <= '0;
            record_refsel   <= 1'b0;
            record_count    <= '0;
            record_spacing  <= '0;
            record_reversed <= 1'b0;
            record_overflow <= 1'b0;
        end else begin
            record_valid <= sweep_end;
            if (sweep_end) begin
                record_arbiter  <= arbiter;
                record_refsel   <= refsel;
                record_count    <= count;
                record_spacing  <= spacing;
                record_reversed <= reversed;
                record_overflow <= overflow;
            end
        end
    end

endmodule
