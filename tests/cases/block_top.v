// block_top: the wicktap demonstration block (issue 7). Written for this project.
// An 8-bit Fibonacci LFSR (x^8+x^6+x^5+x^4+1), an 8-bit up counter and a small ALU
// (add / xor / and-or / subtract) into an 8-bit accumulator; synchronous reset, so the
// only flip-flop needed is a plain D flop. `id` is a constant (gives tie cells).
module block_top (
    input  wire       clk,
    input  wire       rst,
    input  wire       en,
    input  wire [1:0] op,
    input  wire [7:0] din,
    output wire [7:0] dout,
    output wire [7:0] rnd,
    output wire       zero,
    output wire [1:0] id
);
    reg [7:0] lfsr, cnt, acc;
    wire fb = lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3];
    reg [7:0] alu;
    always @(*) begin
        case (op)
            2'd0: alu = lfsr + din;
            2'd1: alu = acc ^ cnt;
            2'd2: alu = (lfsr & din) | cnt;
            default: alu = acc - cnt;
        endcase
    end
    always @(posedge clk) begin
        if (rst) begin
            lfsr <= 8'h01;
            cnt  <= 8'h00;
            acc  <= 8'h00;
        end else begin
            if (en) lfsr <= {lfsr[6:0], fb};
            cnt <= cnt + 8'd1;
            acc <= alu;
        end
    end
    assign dout = acc;
    assign rnd  = lfsr;
    assign zero = ~|acc;
    assign id   = 2'b10;
endmodule
