// Co-simulation wrapper for d_cosim
`timescale 1ps / 1ps

// The d_cosim shim drops or hangs on ports wider than 32 bits, so the
// outputs are split over two vectors. Node lists run MSB first:
//   bus_in    [22:0]  clk4, rst_n, stby, dsm[3:0], s2, s4, s6, pclk, reg_we,
//                     reg_addr[2:0], reg_wdata[7:0]
//   bus_codes [27:0]  band[3:0], dac[7:0], pia_es[1:0], pia_os[1:0], pia_w[3:0],
//                     pib_es[1:0], pib_os[1:0], pib_w[3:0]
//   bus_flags [14:0]  tail_en, ph_en, pia_en, pib_en, det_rst, lock, calfail, reg_rdata[7:0]
module ledvern_cosim (
    input  logic [22:0] bus_in,
    output logic [27:0] bus_codes,
    output logic [14:0] bus_flags
);

    logic [3:0] band;
    logic [7:0] dac;
    logic [1:0] pia_es;
    logic [1:0] pia_os;
    logic [3:0] pia_w;
    logic [1:0] pib_es;
    logic [1:0] pib_os;
    logic [3:0] pib_w;
    logic       tail_en;
    logic       ph_en;
    logic       pia_en;
    logic       pib_en;
    logic       det_rst;
    logic       lock;
    logic       calfail;
    logic [7:0] reg_rdata;

    // Start-up of the two-run benches
    // Built with START_STATE, START_BAND and START_DAC defined, the logic runs
    // its reset, register handover, bias settle and code change on a 100 GHz
    // clock of the bench's own, and that clock stops once the logic has
    // entered that state with that band and DAC code. The deserializer's
    // clk4 takes over at its next falling edge, so the logic sees no extra
    // rising edge. Until clk4 takes over, the analog deck sees the start
    // codes and the detector held in reset, so the detector leaves reset on a
    // clk4 edge with the input clock running, as in the product. Released
    // before the input clock ran, it integrated the down pulse that the
    // line's settling edge on tap 8 had left set in the PFD, and read early
    // for its first 16 cycles. Otherwise the logic runs on clk4 from the
    // start.
`ifdef START_STATE
    localparam int StartState = `START_STATE;
    localparam int StartBand  = `START_BAND;
    localparam int StartDac   = `START_DAC;
`else
    localparam int StartState = -1;
    localparam int StartBand  = -1;
    localparam int StartDac   = -1;
`endif
    // clk4 takes over on this falling edge after the start-up, so the analog deck can
    // settle at the start codes first
`ifdef START_WAIT
    localparam int StartWait  = `START_WAIT;
`else
    localparam int StartWait  = 1;
`endif
    int waited = 0;
    logic fast_clock = 1'b0;
    logic fast_done  = 1'b0;
    logic on_clk4    = (StartState < 0);
    initial if (StartState < 0) fast_done = 1'b1;
    logic clk4_logic;

    always #5 if (StartState >= 0 && !fast_done && bus_in[21]) fast_clock = ~fast_clock;

    always @(dut.state or dut.band or dut.dac)
        if (dut.state == 3'(StartState) && dut.band == 4'(StartBand) && dut.dac == 8'(StartDac))
            fast_done = 1'b1;

    always @(negedge bus_in[22])
        if (fast_done) begin
            if (waited + 1 >= StartWait) on_clk4 <= 1'b1;
            waited <= waited + 1;
        end

    assign clk4_logic = on_clk4 ? bus_in[22] : fast_clock;

    // Present the lock pattern of the samplers until clk4 takes over. The samplers start
    // from the simulator's initial state, and the logic's synchronizers took that on the
    // fast clock as a long line and started a band search at the first clk4 edge.
    logic [2:0] samplers;
    assign samplers = on_clk4 ? bus_in[15:13] : 3'b001;

    ledvern_logic dut (
        .clk4(clk4_logic), .rst_n(bus_in[21]), .stby(bus_in[20]), .dsm(bus_in[19:16]),
        .s2(samplers[2]), .s4(samplers[1]), .s6(samplers[0]),
        .pclk(bus_in[12]), .reg_we(bus_in[11]), .reg_addr(bus_in[10:8]),
        .reg_wdata(bus_in[7:0]),
        .band(band), .dac(dac),
        .pia_es(pia_es), .pia_os(pia_os), .pia_w(pia_w),
        .pib_es(pib_es), .pib_os(pib_os), .pib_w(pib_w),
        .tail_en(tail_en), .ph_en(ph_en), .pia_en(pia_en), .pib_en(pib_en),
        .det_rst(det_rst), .lock(lock), .calfail(calfail),
        .reg_rdata(reg_rdata)
    );

    logic [3:0] band_out;
    logic [7:0] dac_out;
    logic       det_rst_out;
    logic       tail_en_out;

    // The analog deck runs from the start, so its tails stay on through the fast start-up
    assign band_out    = fast_done ? band : 4'(StartBand);
    assign dac_out     = fast_done ? dac : 8'(StartDac);
    assign det_rst_out = on_clk4 ? det_rst : 1'b1;
    assign tail_en_out = (StartState < 0 || fast_done) ? tail_en : 1'b1;
    assign bus_codes = {band_out, dac_out, pia_es, pia_os, pia_w, pib_es, pib_os, pib_w};
    assign bus_flags = {tail_en_out, ph_en, pia_en, pib_en, det_rst_out, lock, calfail, reg_rdata};

`ifdef DUMP_VCD
    // Dump the logic for the power estimate (+vcd=FILE names the file)
    initial begin
`ifdef VCD_FILE
        $dumpfile(`VCD_FILE);
`else
        $dumpfile("ledvern_logic.vcd");
`endif
        $dumpvars(0, dut);
    end
`endif

endmodule
