// ---------------------------------------------------------------------------
// clockgen_model.sv   Reference phase sequence for the clock generator
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module clockgen_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] trim,
    output logic       ch1,
    output logic       ch1_b,
    output logic       ch2,
    output logic       ch2_b,
    output logic       p1,
    output logic       p1_b,
    output logic       p2,
    output logic       p2_b,
    output logic       p3,
    output logic       p3_b,
    output logic       p4,
    output logic       p4_b,
    output logic       settle,
    output logic       settle_b
);

    localparam int START_PERIODS = 8;

    // -----------------------------------------------------------------------
    // State
    // -----------------------------------------------------------------------

    // phase is 1 to 4 for p1 to p4, and 0 in reset. period counts the
    // chopping periods since reset, the running one included, so settle
    // falls as period reaches settle_end.
    int         phase;
    int         period;
    int         settle_end;
    logic [3:0] trim_first, trim_code;
    logic       chop1, chop2;

    // -----------------------------------------------------------------------
    // Rising edge
    // -----------------------------------------------------------------------

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      = 0;
            period     = 0;
            settle_end = START_PERIODS + 1;
            chop1      = 1'b1;
            chop2      = 1'b0;
            trim_first = 4'd0;
            trim_code  = 4'd0;
        end else begin
            phase = phase % 4 + 1;
            if (phase == 1)
                period = period + 1;

            if (phase == 2)
                chop1 = 1'b1;
            if (phase == 4)
                chop2 = 1'b1;

            // code change: settle for the rest of this period and one more
            if (trim_first != trim_code && period + 2 > settle_end)
                settle_end = period + 2;
            trim_code  = trim_first;
            trim_first = trim;
        end
    end

    // -----------------------------------------------------------------------
    // Falling edge
    // -----------------------------------------------------------------------

    always @(negedge clk) begin
        if (rst_n && phase == 3)
            chop1 = 1'b0;
        if (rst_n && phase == 1)
            chop2 = 1'b0;
    end

    // -----------------------------------------------------------------------
    // Outputs
    // -----------------------------------------------------------------------

    assign ch1    = chop1;
    assign ch2    = chop2;
    assign p1     = phase == 1;
    assign p2     = phase == 2;
    assign p3     = phase == 3;
    assign p4     = phase == 4;
    assign settle = period < settle_end;

    assign ch1_b    = ~ch1;
    assign ch2_b    = ~ch2;
    assign p1_b     = ~p1;
    assign p2_b     = ~p2;
    assign p3_b     = ~p3;
    assign p4_b     = ~p4;
    assign settle_b = ~settle;

endmodule
