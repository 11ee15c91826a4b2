// Logic reset test
`timescale 1ps / 1ps

module ledvern_logic_reset_tb;

    logic clk4 = 0, pclk = 0, rst_n = 1, stby = 0, s2 = 0, s4 = 0, s6 = 0, reg_we = 0;
    logic [3:0] dsm = 0;
    logic [2:0] reg_addr = 0;
    logic [7:0] reg_wdata = 0;
    logic [3:0] band, pia_w, pib_w;
    logic [7:0] dac, reg_rdata;
    logic [1:0] pia_es, pia_os, pib_es, pib_os;
    logic ph_en, pia_en, pib_en, det_rst, lock, calfail, tail_en;
    logic [53:0] outputs;
    integer unknown;

    ledvern_logic dut (.*);

    always #1000 clk4 = ~clk4;
    always #385 pclk = ~pclk;

    assign outputs = {band, dac, pia_es, pia_os, pia_w, pib_es, pib_os, pib_w,
                      ph_en, pia_en, pib_en, det_rst, lock, calfail, tail_en, reg_rdata};

    // Count unknown output bits one at a time, for every read address. Each bit
    // is compared alone because a reduction over a concatenation is unreliable
    // in this Icarus release.
    // Count unknown bits on every output change once reset has been asserted
    logic armed = 0;
    integer changes = 0;
    integer seed = 7;
    always @(outputs) begin
        if (armed) begin
            changes++;
            for (int bit_index = 0; bit_index < 54; bit_index++)
                if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
                    unknown++;
                    $display("unknown output bit %0d at %0t", bit_index, $time);
                end
        end
    end

    task automatic count_unknown(input string when);
        integer found;
        found = 0;
        for (int address = 0; address < 8; address++) begin
            reg_addr = 3'(address);
            #10;
            for (int bit_index = 0; bit_index < 54; bit_index++)
                if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) found++;
        end
        $display("%s: %0d unknown output bits", when, found);
        unknown = unknown + found;
    endtask

    initial begin
        unknown = 0;

        // Assert reset before any clock edge
        #1 rst_n = 0;
        #1 armed = 1;
        #1;
        count_unknown("in reset before a clock edge");

        // Release and read every address
        #10000 rst_n = 1;
        #20000;
        count_unknown("after reset");

        // Run through the search with a toggling detector and a standby pulse
        s6 = 1;
        repeat (400) begin
            @(negedge clk4) dsm = $urandom(seed) & 4'hf;
        end
        #333 stby = 1;
        #5000 stby = 0;
        repeat (200) @(negedge clk4) dsm = $urandom & 4'hf;
        count_unknown("after the search and a standby pulse");

        // Assert reset again in the middle of a cycle
        #777 rst_n = 0;
        #3000 rst_n = 1;
        #20000;
        count_unknown("after a second reset");

        $display("%0d output changes watched", changes);
        if (changes < 10) begin
            $display("FAIL: the outputs hardly moved, so the watch proves nothing");
            unknown++;
        end
        $display("reset_unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
