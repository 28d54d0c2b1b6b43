// ---------------------------------------------------------------------------
// clockgen.sv   Chopper phases, demodulator phases and settle
// ---------------------------------------------------------------------------

module clockgen (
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

    // -----------------------------------------------------------------------
    // Clock buffer
    // -----------------------------------------------------------------------

    // The pad clock arrives with edges of several ns, slow enough for the
    // phase flops to change the count flops' D inside their hold window, so
    // every flop is clocked from a buffered copy.
    logic clk_core;

    (* keep *) sky130_fd_sc_hd__clkbuf_2 clock_buffer (.A(clk), .X(clk_core));

    // -----------------------------------------------------------------------
    // Phase counter
    // -----------------------------------------------------------------------

    // Johnson sequence 00, 01, 11, 10 for p1 to p4. One bit changes per
    // edge, so no phase decoded from it can glitch.
    logic run;
    logic phase0, phase1;

    always_ff @(posedge clk_core or negedge rst_n) begin
        if (!rst_n) begin
            run    <= 1'b0;
            phase0 <= 1'b0;
            phase1 <= 1'b0;
        end else begin
            run    <= 1'b1;
            phase0 <= run & ~phase1;
            phase1 <= phase0;
        end
    end

    // -----------------------------------------------------------------------
    // Chopper phases
    // -----------------------------------------------------------------------

    // Each chopper phase closes on the rising edge and opens on the falling
    // edge, so the gaps between them are half a clk period and need no delay
    // cells. chop_open is phase1 retimed on the falling edge. Each AND below
    // takes one input from each clock edge, so its inputs never change
    // together and the outputs cannot glitch.
    logic chop_close, chop_open;

    // chop_close is phase0, except that it is also high from reset through
    // the first p1, which holds ch1 closed until the first p2
    always_ff @(posedge clk_core or negedge rst_n) begin
        if (!rst_n)
            chop_close <= 1'b1;
        else
            chop_close <= ~run | ~phase1;
    end

    always_ff @(negedge clk_core or negedge rst_n) begin
        if (!rst_n)
            chop_open <= 1'b0;
        else
            chop_open <= phase1;
    end

    logic ch1_raw, ch2_raw;

    assign ch1_raw = chop_close & ~chop_open;
    assign ch2_raw = ~chop_close & chop_open;

    // -----------------------------------------------------------------------
    // Demodulator phases
    // -----------------------------------------------------------------------

    // p2 and p4 start on the same edge as the chopper phase that must stay
    // closed through them. Each is gated by that driven chopper phase, so the
    // chopper is closed before its track phase begins.
    logic p1_raw, p2_raw, p3_raw, p4_raw;

    assign p1_raw = run & ~phase0 & ~phase1;
    assign p2_raw = phase0 & ~phase1 & ch1;
    assign p3_raw = phase0 & phase1;
    assign p4_raw = ~phase0 & phase1 & ch2;

    // -----------------------------------------------------------------------
    // Trim synchroniser and settle counter
    // -----------------------------------------------------------------------

    logic [3:0] trim_meta, trim_sync;
    logic       trim_change;

    // The first stage is compared with the second, so the restart happens on
    // the edge where the synchronised code changes.
    assign trim_change = |(trim_meta ^ trim_sync);

    always_ff @(posedge clk_core or negedge rst_n) begin
        if (!rst_n) begin
            trim_meta <= 4'd0;
            trim_sync <= 4'd0;
        end else begin
            trim_meta <= trim;
            trim_sync <= trim_meta;
        end
    end

    // Chopping periods since reset, counted at the end of p4 up to 8, which
    // is 32 clk periods. A code change sets the count back to 6 at most, so
    // settle rises again for the rest of the period and one more, and a
    // change during start-up never shortens settle. A change on the edge
    // where the count would leave 6 holds it at 6, because counting on to 7
    // there ends settle one period early.
    logic [3:0] count;
    logic       count_enable;

    assign count_enable = ~phase0 & phase1;

    always_ff @(posedge clk_core or negedge rst_n) begin
        if (!rst_n)
            count <= 4'd0;
        else if (trim_change && count >= 4'd6)
            count <= 4'd6;
        else if (!count[3] && count_enable)
            count <= count + 4'd1;
    end

    logic settle_raw;

    assign settle_raw = ~count[3];

    // -----------------------------------------------------------------------
    // Output drivers
    // -----------------------------------------------------------------------

    phase_driver drive_ch1    (.a(ch1_raw),    .y(ch1),    .y_b(ch1_b));
    phase_driver drive_ch2    (.a(ch2_raw),    .y(ch2),    .y_b(ch2_b));
    phase_driver drive_p2     (.a(p2_raw),     .y(p2),     .y_b(p2_b));
    phase_driver drive_p4     (.a(p4_raw),     .y(p4),     .y_b(p4_b));
    phase_driver drive_settle (.a(settle_raw), .y(settle), .y_b(settle_b));

    // p1 and p3 load nothing in the channel
    assign p1   = p1_raw;
    assign p1_b = ~p1_raw;
    assign p3   = p3_raw;
    assign p3_b = ~p3_raw;

endmodule

// ---------------------------------------------------------------------------
// Output pair from one node
// ---------------------------------------------------------------------------

module phase_driver (
    input  logic a,
    output logic y,
    output logic y_b
);

    (* keep *) sky130_fd_sc_hd__buf_2 true_buffer    (.A(a), .X(y));
    (* keep *) sky130_fd_sc_hd__inv_2 inverse_buffer (.A(a), .Y(y_b));

endmodule
