// Co-simulation wrapper for d_cosim
`timescale 1ps / 1ps

// The d_cosim shim drops or hangs on ports wider than 32 bits, so the
// outputs are split over two vectors. Node lists run MSB first:
//   bus_in    [22:0]  clk4, rst_n, stby, dsm[3:0], s2, s4, s6, pclk, reg_we,
//                     reg_addr[2:0], reg_wdata[7:0]
//   bus_codes [27:0]  band[3:0], dac[7:0], pia_es[1:0], pia_os[1:0], pia_w[3:0],
//                     pib_es[1:0], pib_os[1:0], pib_w[3:0]
//   bus_flags [13:0]  ph_en, pia_en, pib_en, det_rst, lock, calfail, reg_rdata[7:0]
module ledvern_cosim (
    input  logic [22:0] bus_in,
    output logic [27:0] bus_codes,
    output logic [13:0] bus_flags
);

    logic [3:0] band;
    logic [7:0] dac;
    logic [1:0] pia_es;
    logic [1:0] pia_os;
    logic [3:0] pia_w;
    logic [1:0] pib_es;
    logic [1:0] pib_os;
    logic [3:0] pib_w;
    logic       ph_en;
    logic       pia_en;
    logic       pib_en;
    logic       det_rst;
    logic       lock;
    logic       calfail;
    logic [7:0] reg_rdata;

    ledvern_logic dut (
        .clk4(bus_in[22]), .rst_n(bus_in[21]), .stby(bus_in[20]), .dsm(bus_in[19:16]),
        .s2(bus_in[15]), .s4(bus_in[14]), .s6(bus_in[13]),
        .pclk(bus_in[12]), .reg_we(bus_in[11]), .reg_addr(bus_in[10:8]),
        .reg_wdata(bus_in[7:0]),
        .band(band), .dac(dac),
        .pia_es(pia_es), .pia_os(pia_os), .pia_w(pia_w),
        .pib_es(pib_es), .pib_os(pib_os), .pib_w(pib_w),
        .ph_en(ph_en), .pia_en(pia_en), .pib_en(pib_en),
        .det_rst(det_rst), .lock(lock), .calfail(calfail),
        .reg_rdata(reg_rdata)
    );

    assign bus_codes = {band, dac, pia_es, pia_os, pia_w, pib_es, pib_os, pib_w};
    assign bus_flags = {ph_en, pia_en, pib_en, det_rst, lock, calfail, reg_rdata};

`ifdef DUMP_VCD
    // Dump the logic for the power estimate (+vcd=FILE names the file)
    string vcd_file;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd_file)) vcd_file = "ledvern_logic.vcd";
        $dumpfile(vcd_file);
        $dumpvars(0, dut);
    end
`endif

endmodule
