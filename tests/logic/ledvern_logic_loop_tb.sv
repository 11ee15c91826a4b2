// Logic loop check around a line model
`timescale 1ps / 1ps

module ledvern_logic_loop_tb;

    logic clk4 = 0, pclk = 0, rst_n = 0, stby = 0;
    logic [3:0] dsm = 4'b0101;
    logic s2 = 0, s4 = 0, s6 = 1;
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

    real period_ps = 500.0;
    real tau_v = 4.0;
    real kd = 0.5;          // ps per DAC code
    real d0 = 477.5;
    real density, accumulator = 0.0, delay_ps, error_ps;
    bit clk4_run = 1;
    integer failures = 0;

    always #(769) pclk = ~pclk;
    always begin
        #(2.0 * period_ps);
        if (clk4_run) clk4 = ~clk4;
    end

    function real line_delay(input logic [3:0] b, input logic [7:0] code);
        return d0 + b * 96.0 * kd - code * kd;
    endfunction

    // Detector and samplers
    always @(posedge clk4) begin
        delay_ps = line_delay(band, dac);
        error_ps = delay_ps - period_ps;
        #10;
        density = det_rst ? 0.5 : 0.5 * (1.0 + error_ps / tau_v);
        if (density > 1.0) density = 1.0;
        if (density < 0.0) density = 0.0;
        for (int i = 0; i < 4; i++) begin
            accumulator = accumulator + density;
            if (accumulator >= 1.0) begin
                dsm[i] = 1'b1;
                accumulator = accumulator - 1.0;
            end else begin
                dsm[i] = 1'b0;
            end
        end
        s6 = delay_ps > 0.8 * period_ps && delay_ps <= 1.6 * period_ps;
        s4 = delay_ps > 4.0 * period_ps / 3.0 && delay_ps <= 8.0 * period_ps / 3.0;
        s2 = delay_ps > 4.0 * period_ps;
    end

    // Monitors: selects move only at zero weight, the band only while gated
    logic [1:0] last_es = 0, last_os = 0;
    logic [3:0] last_w = 0, last_band = 8;
    logic last_en = 0;
    always @(posedge clk4) begin
        #1;
        if (pia_es != last_es && !(last_w == 4'hf && pia_w == 4'hf)) begin
            $display("FAIL: even select moved under weight at %0t", $time); failures++;
        end
        if (pia_os != last_os && !(last_w == 4'h0 && pia_w == 4'h0)) begin
            $display("FAIL: odd select moved under weight at %0t", $time); failures++;
        end
        if (band != last_band && (ph_en || last_en)) begin
            $display("FAIL: band moved with outputs enabled at %0t", $time); failures++;
        end
        last_es = pia_es; last_os = pia_os; last_w = pia_w; last_band = band; last_en = ph_en;
    end

    task automatic write_register(input logic [2:0] addr, input logic [7:0] data);
        @(negedge pclk);
        reg_we = 1; reg_addr = addr; reg_wdata = data;
        @(negedge pclk);
        reg_we = 0;
    endtask

    task automatic wait_lock(input string name, input integer limit_cycles, input bit expect_fail);
        integer cycles;
        cycles = 0;
        while (!lock && !calfail && cycles < limit_cycles) begin
            @(posedge clk4);
            cycles++;
        end
        repeat (2) @(posedge clk4);
        $display("%s: lock %0d calfail %0d after %0d clk4 cycles, band %0d dac %0d, error %0.2f ps",
                 name, lock, calfail, cycles, band, dac, line_delay(band, dac) - period_ps);
        if (expect_fail ? !calfail : (!lock || (line_delay(band, dac) - period_ps > tau_v)
                                      || (line_delay(band, dac) - period_ps < -tau_v))) begin
            $display("FAIL: %s", name);
            failures++;
        end
    endtask

    task automatic hold_lock(input string name, input integer cycles);
        integer dropped;
        dropped = 0;
        repeat (cycles) begin
            @(posedge clk4);
            if (!lock) dropped++;
        end
        $display("%s: lock low for %0d of %0d clk4 cycles", name, dropped, cycles);
        if (dropped != 0) begin $display("FAIL: %s", name); failures++; end
    endtask

    initial begin
        #3000 rst_n = 1;

        // Cold start at several inputs
        wait_lock("cold 2.0 GHz", 600, 0);
        period_ps = 416.7; repeat (40) @(posedge clk4); wait_lock("step to 2.4 GHz", 600, 0);
        period_ps = 625.0; repeat (40) @(posedge clk4); wait_lock("step to 1.6 GHz", 600, 0);

        // Preset with start in tracking, lock count 8
        write_register(0, 8'd3);
        write_register(1, 8'd140);
        write_register(4, 8'd8);
        write_register(7, 8'hc7);
        period_ps = 500.0;
        repeat (20) @(posedge clk4);
        wait_lock("preset band 3", 600, 0);

        // Harmonic preset
        write_register(0, 8'd15);
        write_register(1, 8'd0);
        write_register(7, 8'hc3);
        repeat (20) @(posedge clk4);
        wait_lock("harmonic preset band 15 DAC 0", 600, 0);

        // Standby with clk4 stopped one cycle after stby, then a 10 ps drift
        @(posedge clk4) #100 stby = 1;
        @(posedge clk4) #100 clk4_run = 0;
        #1000;
        if (lock || ph_en) begin $display("FAIL: lock or enable kept in standby"); failures++; end
        period_ps = period_ps - 10.0;
        #20000 stby = 0;
        #2000 clk4_run = 1;
        wait_lock("wake after 10 ps drift", 200, 0);

        // Interpolator codes around the circle
        write_register(2, 8'd30);
        repeat (80) @(posedge clk4);
        $display("pia code 30: es %0d os %0d w %b", pia_es, pia_os, pia_w);
        if (!(pia_es == 0 && pia_os == 3 && pia_w == 4'b0011)) begin $display("FAIL: pia code 30"); failures++; end
        write_register(2, 8'd5);
        repeat (80) @(posedge clk4);
        $display("pia code 5: es %0d os %0d w %b", pia_es, pia_os, pia_w);
        if (!(pia_es == 1 && pia_os == 0 && pia_w == 4'b1110 >> 1)) begin $display("FAIL: pia code 5"); failures++; end

        // Writes while clk4 is stopped all land
        @(posedge clk4) #100 clk4_run = 0;
        write_register(0, 8'd9);
        write_register(1, 8'd77);
        write_register(4, 8'd200);
        write_register(7, 8'h01);
        write_register(7, 8'h02);
        reg_addr = 6; #1;
        $display("status while stopped %b", reg_rdata);
        if (!reg_rdata[3]) begin $display("FAIL: no pending flag"); failures++; end
        #5000 clk4_run = 1;
        repeat (60) @(posedge clk4);
        $display("after stopped writes: band %0d dac %0d", band, dac);
        if (!(band == 9 && dac == 77)) begin $display("FAIL: stopped writes"); failures++; end
        reg_addr = 6; #1;
        if (reg_rdata[3]) begin $display("FAIL: pending flag stuck"); failures++; end
        reg_addr = 1; #1;
        if (reg_rdata != 77) begin $display("FAIL: readback"); failures++; end

        if (ph_en !== 1'b1) begin $display("FAIL: idle outputs gated"); failures++; end

        // Inputs out of range
        period_ps = 1400.0; write_register(7, 8'hc1);
        repeat (10) @(posedge clk4);
        wait_lock("input below range", 1500, 1);
        period_ps = 300.0; write_register(7, 8'hc1);
        repeat (10) @(posedge clk4);
        wait_lock("input above range", 1500, 1);

        // Preset at zero error starting in acquisition, then a wake with no drift
        period_ps = 500.0;
        write_register(0, 8'd1);
        write_register(1, 8'd51);
        write_register(4, 8'd16);
        write_register(7, 8'hc3);
        repeat (30) @(posedge clk4);
        wait_lock("preset at zero error", 300, 0);
        repeat (100) @(posedge clk4);
        @(posedge clk4) #100 stby = 1;
        repeat (40) @(posedge clk4);
        if (tail_en || ph_en) begin $display("FAIL: tails or outputs on in standby"); failures++; end
        #100 stby = 0;
        wait_lock("wake with no drift", 200, 0);

        // Largest tracking gain (1.0 ps a code, tau_v 3 ps at 1.6 GHz) must lock and hold
        kd = 1.0; tau_v = 3.0; period_ps = 625.0;
        write_register(7, 8'hc1);
        repeat (10) @(posedge clk4);
        wait_lock("ff gains cold 1.6 GHz", 600, 0);
        hold_lock("ff gains hold", 400);

        // Smallest tracking gain (0.46 ps a code, tau_v 5 ps at 2.4 GHz)
        kd = 0.46; tau_v = 5.0; period_ps = 416.7;
        write_register(7, 8'hc1);
        repeat (10) @(posedge clk4);
        wait_lock("ss gains cold 2.4 GHz", 600, 0);
        hold_lock("ss gains hold", 400);

        $display("%0d failures", failures);
        $finish;
    end

endmodule
