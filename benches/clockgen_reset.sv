// ---------------------------------------------------------------------------
// clockgen_reset.sv   Clock generator outputs known after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module clockgen_reset;

    localparam realtime PERIOD  = 62500.0;   // 16 kHz clk
    localparam realtime SAMPLE  = 1000.0;    // check after each clk edge
    localparam int      SHOWN   = 20;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] trim  = 4'd8;

    logic [13:0] outputs;

    int checks          = 0;
    int unknown_outputs = 0;
    int unknown_before  = 0;
    bit armed           = 1'b0;

    // -----------------------------------------------------------------------
    // Design
    // -----------------------------------------------------------------------

    clockgen dut (
        .clk, .rst_n, .trim,
        .ch1(outputs[13]), .ch1_b(outputs[12]), .ch2(outputs[11]), .ch2_b(outputs[10]),
        .p1(outputs[9]),   .p1_b(outputs[8]),   .p2(outputs[7]),   .p2_b(outputs[6]),
        .p3(outputs[5]),   .p3_b(outputs[4]),   .p4(outputs[3]),   .p4_b(outputs[2]),
        .settle(outputs[1]), .settle_b(outputs[0])
    );

    always #(PERIOD / 2) clk = ~clk;

    // -----------------------------------------------------------------------
    // Unknown outputs
    // -----------------------------------------------------------------------

    function automatic int unknowns(input logic [13:0] value);
        int count = 0;
        for (int index = 0; index < 14; index++)
            if (value[index] === 1'bx || value[index] === 1'bz)
                count++;
        return count;
    endfunction

    // Armed on the first clk edge after rst_n falls
    always @(clk)
        if (!rst_n)
            armed = 1'b1;

    always @(clk) begin
        #(SAMPLE);
        if (armed) begin
            checks = checks + 1;
            if (unknowns(outputs) > 0) begin
                unknown_outputs = unknown_outputs + unknowns(outputs);
                if (unknown_outputs <= SHOWN)
                    $display("unknown at %t: outputs %b", $time, outputs);
            end
        end
    end

    // Changes between samples are watched too, so a short x is not missed
    always @(outputs)
        if (armed && unknowns(outputs) > 0) begin
            unknown_outputs = unknown_outputs + unknowns(outputs);
            $display("unknown at %t between samples: outputs %b", $time, outputs);
        end

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    initial begin
        $timeformat(-6, 3, " us", 0);

        // flops unknown with rst_n high, then reset in the low half of clk
        repeat (2) @(posedge clk);
        #(PERIOD * 3 / 4);
        unknown_before = unknowns(outputs);
        rst_n = 1'b0;

        repeat (3) @(posedge clk);
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;

        // start-up, a code change after settle, then a steady run
        repeat (4 * 12) @(posedge clk);
        #(PERIOD / 4);
        trim = 4'd3;
        repeat (4 * 20) @(posedge clk);

        $display("unknown outputs before reset = %0d", unknown_before);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
