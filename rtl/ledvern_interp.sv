// Interpolator code stepper

module ledvern_interp (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] target,
    output logic [1:0] even_select,
    output logic [1:0] odd_select,
    output logic [3:0] weight
);

    logic [4:0] code;
    logic [1:0] pair;
    logic       odd_interval;
    logic [1:0] step;
    logic [1:0] even_wanted;
    logic [1:0] odd_wanted;
    logic [3:0] weight_wanted;
    logic [4:0] distance;

    assign pair         = code[4:3];
    assign odd_interval = code[2];
    assign step         = code[1:0];
    assign distance = target - code;

    function automatic logic [3:0] thermometer(input logic [2:0] count);
        case (count)
            3'd0:    thermometer = 4'b0000;
            3'd1:    thermometer = 4'b0001;
            3'd2:    thermometer = 4'b0011;
            3'd3:    thermometer = 4'b0111;
            default: thermometer = 4'b1111;
        endcase
    endfunction

    // Map the code to selects and odd weight. Interval k = code[4:2] runs
    // from tap k to tap k + 1, so an odd interval counts its odd weight down.
    always_comb begin
        odd_wanted = pair;
        if (!odd_interval) begin
            even_wanted   = pair;
            weight_wanted = thermometer({1'b0, step});
        end else begin
            even_wanted   = pair + 2'd1;
            weight_wanted = thermometer(3'd4 - {1'b0, step});
        end
    end

    // Move one thing a cycle. A select moves only while its own multiplexer
    // carries no weight, so the weight goes first on the way into a new
    // interval and last on the way out.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code        <= '0;
            even_select <= '0;
            odd_select  <= '0;
            weight      <= '0;
        end else if (even_select != even_wanted) begin
            if (weight == 4'b1111) even_select <= even_wanted;
            else                   weight      <= weight_wanted;
        end else if (odd_select != odd_wanted) begin
            if (weight == 4'b0000) odd_select <= odd_wanted;
            else                   weight     <= weight_wanted;
        end else if (weight != weight_wanted) begin
            weight <= weight_wanted;
        end else if (distance != 5'd0) begin
            // Take the shorter way round the 32 phases
            if (distance <= 5'd16) code <= code + 5'd1;
            else                   code <= code - 5'd1;
        end
    end

endmodule
