// vimux_block: each drawn vimux cell at least once among kit cells, for signoff's routed check.
// The kit's flip-flops, gates and buffers come from synthesis; the vimux cells are instantiated,
// and the tri-state output of vimux_einv_1 drives an output port of its own.
module vimux_block (
    input  wire       clk,
    input  wire [3:0] a,
    input  wire [1:0] s,
    input  wire       en,
    output reg  [3:0] q,
    output wire       z
);
    reg [3:0] ra;
    reg [1:0] rs;
    reg       ren;

    always @(posedge clk) begin
        ra  <= a;
        rs  <= s;
        ren <= en;
    end

    wire y_mux2i;
    wire x_mux2_4;
    wire x_mux4_2;

    vimux_mux2i_1 u_mux2i_1 (.A0(ra[0]), .A1(ra[1]), .S(rs[0]), .Y(y_mux2i));
    vimux_mux2_4  u_mux2_4  (.A0(ra[2]), .A1(ra[3]), .S(rs[1]), .X(x_mux2_4));
    vimux_einv_1  u_einv_1  (.A(y_mux2i ^ x_mux2_4), .EN(ren), .Z(z));
    vimux_mux4_2  u_mux4_2  (.A0(ra[0]), .A1(ra[1]), .A2(ra[2]), .A3(ra[3]), .S0(rs[0]), .S1(rs[1]), .X(x_mux4_2));

    always @(posedge clk)
        q <= {x_mux4_2, y_mux2i & x_mux2_4, x_mux2_4 ^ ra[0], ~y_mux2i};
endmodule
