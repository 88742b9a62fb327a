// Behavioural reference of if12t_block (secded_alu.v), for the gate-level
// simulation of the routed netlist: same ports, no cells.
`default_nettype none
module if12t_block_ref (
    input  wire [7:0]  a,
    input  wire [7:0]  b,
    input  wire [2:0]  op,
    output reg  [7:0]  y,
    output reg         carry,
    output wire        zero,
    input  wire [7:0]  d,
    output wire [12:0] enc,
    input  wire [12:0] cw,
    output reg  [7:0]  dec,
    output wire        sec,
    output wire        ded,
    output wire [3:0]  mix
);
    always @* begin
        carry = 1'b0;
        case (op)
            3'd0: {carry, y} = a + b;                     // 9-bit result
            3'd1: {carry, y} = {1'b0, a} - {1'b0, b};     // carry = borrow
            3'd2: y = a & b;
            3'd3: y = a | b;
            3'd4: y = a ^ b;
            3'd5: y = ~(a & b);
            3'd6: begin y = a << 1; carry = a[7]; end
            default: begin y = a >> 1; carry = a[0]; end
        endcase
    end
    assign zero = (y == 8'd0);

    // SEC-DED (13,8), computed the textbook way: parity p_k covers every
    // position whose index has bit k set.
    localparam [31:0] DPOS = {4'd12, 4'd11, 4'd10, 4'd9, 4'd7, 4'd6, 4'd5, 4'd3};
    reg [12:0] e;
    integer i, k;
    always @* begin
        e = 13'd0;
        for (i = 0; i < 8; i = i + 1) e[DPOS[4*i +: 4]] = d[i];
        for (k = 0; k < 4; k = k + 1)
            for (i = 1; i < 13; i = i + 1)
                if (i[k] && i != (1 << k)) e[1 << k] = e[1 << k] ^ e[i];
        e[0] = ^e[12:1];
    end
    assign enc = e;

    reg [3:0] syn;
    reg [12:0] fx;
    always @* begin
        syn = 4'd0;
        for (i = 1; i < 13; i = i + 1) if (cw[i]) syn = syn ^ i[3:0];
        fx = cw;
        if (^cw) fx[syn] = ~fx[syn];      // syn = 0: the overall parity bit
        for (i = 0; i < 8; i = i + 1) dec[i] = fx[DPOS[4*i +: 4]];
    end
    assign sec = ^cw;
    assign ded = ~(^cw) & (syn != 4'd0);

    // the library sampler chain, written as logic
    wire n1 = ~(a[0] & b[0]);
    wire n2 = ~(a[1] & b[1] & n1);
    wire n3 = ~(a[2] & b[2] & n2 & a[3]);
    wire r1 = ~(n3 | b[3]);
    wire r2 = ~(r1 | a[4] | b[4]);
    wire x1 = ~((r2 & a[5]) | b[5]);
    wire x2 = ~((x1 & a[6]) | b[6] | a[7]);
    wire x3 = ~((x2 & b[7]) | (a[0] & b[1]));
    wire o1 = ~((x3 | a[2]) & b[3]);
    wire o2 = ~((o1 | a[4]) & b[5] & a[6]);
    wire o3 = ~((o2 | b[7]) & (a[1] | b[2]));
    // inv_1, inv_2, inv_4, inv_8 (4 inversions), buf_2, buf_4, buf_8: o3; then
    // clkbuf_1/2/4/8, clkinv_1/2/4 (3 inversions) and the delay cell: ~o3
    wire t1 = ~(~o3 & a[3]);
    wire t2 = ~(t1 | b[4]);
    wire t3 = ~(t2 & a[5]);
    wire t4 = ~(t3 | b[6]);
    wire t5 = ~(t4 & a[7]);
    wire t6 = ~(t5 | b[0]);
    // then the three special inverters (3 inversions)
    wire s3 = ~t6;
    wire m1 = b[2] ? a[1] : s3;
    wire m2 = ~(a[4] ? b[3] : m1);
    wire e1 = m2 ^ a[5];
    wire e2 = ~(e1 ^ b[6]);
    assign mix = {r2, x3, o3, e2};
endmodule
`default_nettype wire
