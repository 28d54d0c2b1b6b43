// ---------------------------------------------------------------------------
// clockgen_check.sv   Clock generator against its reference model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module clockgen_check;

    localparam realtime PERIOD  = 62500.0;   // 16 kHz clk
    localparam realtime SAMPLE  = 1000.0;    // check after each clk edge
    localparam int      OUTPUTS = 14;
    localparam int      SHOWN   = 20;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] trim  = 4'd8;

    logic [OUTPUTS-1:0] actual, expected;
    string              names [OUTPUTS] = '{"settle_b", "settle", "p4_b", "p4", "p3_b", "p3", "p2_b", "p2",
                                            "p1_b", "p1", "ch2_b", "ch2", "ch1_b", "ch1"};

    int checks     = 0;
    int mismatches = 0;
    int changes    = 0;
    int periods    = 0;

    // -----------------------------------------------------------------------
    // Design and model
    // -----------------------------------------------------------------------

    clockgen dut (
        .clk, .rst_n, .trim,
        .ch1(actual[13]), .ch1_b(actual[12]), .ch2(actual[11]), .ch2_b(actual[10]),
        .p1(actual[9]),   .p1_b(actual[8]),   .p2(actual[7]),   .p2_b(actual[6]),
        .p3(actual[5]),   .p3_b(actual[4]),   .p4(actual[3]),   .p4_b(actual[2]),
        .settle(actual[1]), .settle_b(actual[0])
    );

    clockgen_model model (
        .clk, .rst_n, .trim,
        .ch1(expected[13]), .ch1_b(expected[12]), .ch2(expected[11]), .ch2_b(expected[10]),
        .p1(expected[9]),   .p1_b(expected[8]),   .p2(expected[7]),   .p2_b(expected[6]),
        .p3(expected[5]),   .p3_b(expected[4]),   .p4(expected[3]),   .p4_b(expected[2]),
        .settle(expected[1]), .settle_b(expected[0])
    );

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge expected[9])
        periods = periods + 1;

    // -----------------------------------------------------------------------
    // Comparison on both clk edges
    // -----------------------------------------------------------------------

    always @(clk) begin
        #(SAMPLE);
        checks = checks + 1;
        for (int index = 0; index < OUTPUTS; index++) begin
            if (actual[index] !== expected[index]) begin
                mismatches = mismatches + 1;
                if (mismatches <= SHOWN)
                    $display("mismatch at %t: %s is %b, model %b (period %0d, phase %0d, clk %b)",
                             $time, names[index], actual[index], expected[index],
                             model.period, model.phase, clk);
            end
        end
    end

    // -----------------------------------------------------------------------
    // Stimulus steps
    // -----------------------------------------------------------------------

    // Inputs change in the middle of a clk half period, away from both edges
    task automatic release_reset();
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
    endtask

    task automatic wait_periods(input int count);
        repeat (4 * count) @(posedge clk);
    endtask

    task automatic wait_phase(input int phase);
        do begin
            @(posedge clk);
            #(SAMPLE / 2);
        end while (model.phase != phase);
    endtask

    // The synchroniser takes the code on the next edge and passes it on at
    // the one after, so the trim pins change two phases ahead of landing.
    task automatic change_trim(input logic [3:0] code, input int landing_phase);
        wait_phase((landing_phase + 1) % 4 + 1);
        #(PERIOD / 4 - SAMPLE / 2);
        trim    = code;
        changes = changes + 1;
        $display("trim %0d at %t, period %0d, lands in p%0d", code, $time, model.period, landing_phase);
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    initial begin
        $timeformat(-6, 3, " us", 0);

        // reset and start-up
        // rst_n is pulled low after time 0, because an initial value gives
        // the asynchronous resets no edge
        #(PERIOD / 8);
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        release_reset();

        // changes during the start-up settle, the last at the start of its
        // last period
        wait_periods(2);
        change_trim(4'd9, 2);
        wait_periods(3);
        change_trim(4'd7, 3);
        change_trim(4'd6, 1);
        wait_periods(4);

        // single changes up and down, landing on each phase
        for (int phase = 1; phase <= 4; phase++) begin
            change_trim(4'd12 - phase, phase);
            wait_periods(3);
            change_trim(4'd3 + phase, phase);
            wait_periods(3);
        end

        // a second change while settle is raised again
        for (int phase = 1; phase <= 4; phase++) begin
            change_trim(4'd10, 3);
            change_trim(4'd2 + phase, phase);
            wait_periods(4);
        end

        // reset asserted mid-run, in the low half of p3
        wait_phase(3);
        #(PERIOD * 3 / 4 - SAMPLE / 2);
        rst_n = 1'b0;
        wait_periods(1);
        release_reset();
        change_trim(4'd15, 4);
        wait_periods(6);
        change_trim(4'd0, 1);
        wait_periods(12);

        $display("chopping periods = %0d", periods);
        $display("trim changes = %0d", changes);
        $display("checks = %0d", checks);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

    // Bound on the run in case the sequence stalls
    initial begin
        #(200 * 4 * PERIOD);
        $fatal(1, "sequence did not finish");
    end

endmodule
