// DCO control register and decoder
module dco_ctrl #(
    parameter NC = 4,
    parameter NF = 6
) (
    // d_cosim takes the port order of the compiled model, which lists ports of up to 8 bits
    // before wider ones, so the narrow inputs come first here too.
    input  wire               clk,
    input  wire               load,
    input  wire               step,
    input  wire [3:0]         hold_in,
    input  wire [NC+NF-1:0]   code_in,
    input  wire [NC+NF-1:0]   last_in,
    output wire [NC-1:0]      c,
    output wire [NC-1:0]      cb,
    output wire [NF-1:0]      f,
    output wire [NF-1:0]      fb,
    output reg                done
);

    reg [NC+NF-1:0] code = {(NC+NF){1'b0}};
    reg [3:0]       held = 4'd0;

    initial done = 1'b0;

    // Load, or step once every hold_in clocks up to last_in, then flag the end
    always @(posedge clk) begin
        if (load) begin
            code <= code_in;
            held <= 4'd0;
            done <= 1'b0;
        end else if (step) begin
            if (held + 4'd1 < hold_in)
                held <= held + 4'd1;
            else if (code == last_in)
                done <= 1'b1;
            else begin
                code <= code + 1'b1;
                held <= 4'd0;
            end
        end
    end

    // Coarse bits above fine bits, complements for the switch gates
    assign c  = code[NC+NF-1:NF];
    assign f  = code[NF-1:0];
    assign cb = ~c;
    assign fb = ~f;

endmodule
