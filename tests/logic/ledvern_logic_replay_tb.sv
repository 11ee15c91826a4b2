// Logic replay of a stimulus file
`timescale 1ps / 1ps

module ledvern_logic_replay_tb;

    localparam int MAX_CYCLES = 20000;

    logic clk4 = 0, pclk = 0, rst_n = 0, stby = 0;
    logic [3:0] dsm = 0;
    logic s2 = 0, s4 = 0, s6 = 0;
    logic reg_we = 0;
    logic [2:0] reg_addr = 0;
    logic [7:0] reg_wdata = 0;
    logic [3:0] band;
    logic [7:0] dac;
    logic [1:0] pia_es, pia_os, pib_es, pib_os;
    logic [3:0] pia_w, pib_w;
    logic ph_en, pia_en, pib_en, det_rst, lock, calfail, tail_en;
    logic [7:0] reg_rdata;

    ledvern_logic dut (.*);

    // One word a cycle: [3:0] dsm, [4] s2, [5] s4, [6] s6, [7] stby,
    // [8] write, [11:9] address, [19:12] data, [20] stby pulse between edges
    logic [31:0] stimulus [MAX_CYCLES];
    // One word a register: [8] load before the first edge, [7:0] value
    logic [8:0] preload [8];
    integer cycles;

    always #1000 clk4 = ~clk4;
    initial begin
        #37;
        forever #50 pclk = ~pclk;
    end

    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        @(negedge pclk);
        reg_we = 1; reg_addr = address; reg_wdata = data;
        @(negedge pclk);
        reg_we = 0;
    endtask

    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 0;
        if (cycles <= 0 || cycles > MAX_CYCLES) begin
            $display("FAIL: cycles %0d out of range", cycles);
            $finish;
        end
        $readmemh("stimulus.mem", stimulus);
        $readmemh("preload.mem", preload);

        // Release reset and load the preset words before the first live edge
        #3000 rst_n = 1;
        @(posedge dut.rst4_n);
        #10;
        for (int address = 0; address < 8; address++)
            if (preload[address][8]) dut.registers.config_word[address] = preload[address][7:0];

        for (int cycle = 0; cycle < cycles; cycle++) begin
            {s6, s4, s2, dsm} = stimulus[cycle][6:0];
            stby = stimulus[cycle][7];
            if (stimulus[cycle][8])
                write_register(stimulus[cycle][11:9], stimulus[cycle][19:12]);
            if (stimulus[cycle][20]) begin
                #100 stby = 1;
                #100 stby = stimulus[cycle][7];
            end
            @(posedge clk4);
            #1;
            $display("C %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", cycle,
                     band, dac, lock, calfail, dut.state, det_rst, ph_en, tail_en,
                     pia_es, pia_os, pia_w, pib_es, pib_os, pib_w);
            #10;
        end
        $display("replay done");
        $finish;
    end

endmodule
