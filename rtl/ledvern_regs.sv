// Register block and clock-domain hand-over

module ledvern_regs (
    // Register port
    input  logic       pclk,
    input  logic       prst_n,
    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    // Loop side
    input  logic       clk4,
    input  logic       rst4_n,
    input  logic [7:0] status,
    output logic [3:0] band_preset,
    output logic [7:0] dac_preset,
    output logic [4:0] pia_code,
    output logic [4:0] pib_code,
    output logic [7:0] lock_count,
    output logic [2:0] track_gain,
    output logic [1:0] acq_step_log2,
    output logic [2:0] reversals,
    output logic       go,
    output logic       preset,
    output logic       start_tracking,
    output logic [7:0] band_step,
    output logic       restart
);

    localparam logic [2:0] ADDR_STATUS  = 3'd6;
    localparam logic [2:0] ADDR_CONTROL = 3'd7;

    function automatic logic [7:0] reset_word(input logic [2:0] addr);
        case (addr)
            3'd0:    reset_word = 8'h08;  // band 8
            3'd1:    reset_word = 8'h80;  // DAC 128
            3'd4:    reset_word = 8'h10;  // lock count 16
            3'd5:    reset_word = 8'h8e;  // reversals 4, step 2, gain 6
            3'd7:    reset_word = 8'hc1;  // band step 96, go
            default: reset_word = 8'h00;
        endcase
    endfunction

    // ------------------------------------------------------------------
    // pclk side

    logic [7:0] word [8];
    logic [7:0] pending;
    logic       in_flight;
    logic       rewritten;
    logic [2:0] xfer_addr;
    logic [7:0] xfer_data;
    logic       req;
    logic       ack_sync;
    logic [7:0] status_p;
    logic       status_req_sync;
    logic       status_ack;
    logic [7:0] status_hold;
    logic [2:0] next_addr;
    logic       write_word;
    logic [7:0] status_read;
    logic [7:0] config_word [8];
    logic       req_sync;
    logic       ack;
    logic       status_req;
    logic       status_ack_sync;

    assign write_word = reg_we && (reg_addr != ADDR_STATUS);

    // Pick the lowest pending address
    always_comb begin
        next_addr = 3'd0;
        for (int i = 7; i >= 0; i--) begin
            if (pending[i]) next_addr = 3'(i);
        end
    end

    ledvern_sync ack_synchronizer (
        .clk(pclk), .rst_n(prst_n), .d(ack), .q(ack_sync)
    );

    always_ff @(posedge pclk or negedge prst_n) begin
        if (!prst_n) begin
            for (int i = 0; i < 8; i++) word[i] <= reset_word(3'(i));
            pending   <= '0;
            in_flight <= 1'b0;
            rewritten <= 1'b0;
            xfer_addr <= '0;
            xfer_data <= '0;
            req       <= 1'b0;
        end else begin
            // Store the written word
            if (write_word) begin
                word[reg_addr]    <= reg_wdata;
                pending[reg_addr] <= 1'b1;
            end

            // Launch the lowest pending word
            if (!in_flight && pending != 8'd0) begin
                xfer_addr <= next_addr;
                xfer_data <= word[next_addr];
                rewritten <= write_word && (reg_addr == next_addr);
                req       <= ~req;
                in_flight <= 1'b1;
            end else if (in_flight) begin
                if (write_word && reg_addr == xfer_addr) rewritten <= 1'b1;

                // Clear the flag on acknowledge unless the word was written again
                if (ack_sync == req) begin
                    in_flight <= 1'b0;
                    if (!rewritten && !(write_word && reg_addr == xfer_addr))
                        pending[xfer_addr] <= 1'b0;
                end
            end
        end
    end

    // Receive status words
    ledvern_sync status_req_synchronizer (
        .clk(pclk), .rst_n(prst_n), .d(status_req), .q(status_req_sync)
    );

    always_ff @(posedge pclk or negedge prst_n) begin
        if (!prst_n) begin
            status_p   <= '0;
            status_ack <= 1'b0;
        end else if (status_req_sync != status_ack) begin
            status_p   <= status_hold;
            status_ack <= status_req_sync;
        end
    end

    // Read back the written words. Bit 3 of status is set while a written
    // word waits for its hand-over.
    assign status_read = {status_p[7:4], pending != 8'd0, status_p[2:0]};
    assign reg_rdata   = (reg_addr == ADDR_STATUS) ? status_read : word[reg_addr];

    // ------------------------------------------------------------------
    // clk4 side

    ledvern_sync req_synchronizer (
        .clk(clk4), .rst_n(rst4_n), .d(req), .q(req_sync)
    );

    // Load a word once its request toggle has crossed. xfer_addr and xfer_data
    // settled two clk4 edges before req_sync moved, so they are read directly.
    always_ff @(posedge clk4 or negedge rst4_n) begin
        if (!rst4_n) begin
            for (int i = 0; i < 8; i++) config_word[i] <= reset_word(3'(i));
            ack     <= 1'b0;
            restart <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (req_sync != ack) begin
                config_word[xfer_addr] <= xfer_data;
                ack                    <= req_sync;
                restart                <= (xfer_addr == ADDR_CONTROL);
            end
        end
    end

    // Send status words
    ledvern_sync status_ack_synchronizer (
        .clk(clk4), .rst_n(rst4_n), .d(status_ack), .q(status_ack_sync)
    );

    always_ff @(posedge clk4 or negedge rst4_n) begin
        if (!rst4_n) begin
            status_hold <= '0;
            status_req  <= 1'b0;
        end else if (status_ack_sync == status_req) begin
            status_hold <= status;
            status_req  <= ~status_req;
        end
    end

    // Split fields
    assign band_preset    = config_word[0][3:0];
    assign dac_preset     = config_word[1];
    assign pia_code       = config_word[2][4:0];
    assign pib_code       = config_word[3][4:0];
    assign lock_count     = config_word[4];
    assign track_gain     = config_word[5][2:0];
    assign acq_step_log2  = config_word[5][4:3];
    assign reversals      = config_word[5][7:5];
    assign go             = config_word[7][0];
    assign preset         = config_word[7][1];
    assign start_tracking = config_word[7][2];
    assign band_step      = {1'b0, config_word[7][7:3], 2'b00};

endmodule
