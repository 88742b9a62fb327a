// if12t_block: the ORFS test block of the if12t library (purely combinational:
// the library has no sequential cell).
//   * 8-bit ALU (add, sub, and, or, xor, nand, shift left, shift right) with
//     carry/borrow and zero flags
//   * Hamming SEC-DED (13,8) encoder: data -> 13-bit code word
//   * Hamming SEC-DED (13,8) decoder: code word -> corrected data, single-error
//     (corrected) flag and double-error (detected, uncorrectable) flag
//   * a "library sampler": one hand-instantiated chain through every logic
//     cell of if12t, including the cells Yosys never picks by itself (the
//     2P1N / 1P2N inverters, the clocked Muller C element, buf_4, inv_2/inv_4,
//     conb_1).  The special inverters have all their inputs tied together, which
//     makes each one a plain inverter (mullerc3 with CLK = LO, CLKB = HI).
// Code word layout (bit i of cw = position i): position 0 is the overall
// parity; positions 1, 2, 4, 8 hold the Hamming parities p1, p2, p4, p8;
// positions 3,5,6,7,9,10,11,12 hold data bits d0..d7.
// The reference model (same ports, behavioural only) is secded_alu_ref.v.
`default_nettype none
module if12t_block (
    input  wire [7:0]  a,
    input  wire [7:0]  b,
    input  wire [2:0]  op,
    output reg  [7:0]  y,
    output reg         carry,
    output wire        zero,
    input  wire [7:0]  d,
    output wire [12:0] enc,
    input  wire [12:0] cw,
    output wire [7:0]  dec,
    output wire        sec,
    output wire        ded,
    output wire [3:0]  mix
);
    // ---------------- ALU ----------------
    wire [8:0] sum  = {1'b0, a} + {1'b0, b};
    wire [8:0] diff = {1'b0, a} - {1'b0, b};
    always @* begin
        carry = 1'b0;
        case (op)
            3'd0: {carry, y} = sum;
            3'd1: {carry, y} = diff;
            3'd2: y = a & b;
            3'd3: y = a | b;
            3'd4: y = a ^ b;
            3'd5: y = ~(a & b);
            3'd6: {carry, y} = {a, 1'b0};
            default: {y, carry} = {1'b0, a};
        endcase
    end
    assign zero = ~|y;

    // ---------------- SEC-DED encoder ----------------
    wire [12:0] e;
    assign e[3] = d[0];  assign e[5] = d[1];  assign e[6]  = d[2];  assign e[7]  = d[3];
    assign e[9] = d[4];  assign e[10] = d[5]; assign e[11] = d[6];  assign e[12] = d[7];
    assign e[1] = e[3] ^ e[5] ^ e[7] ^ e[9] ^ e[11];
    assign e[2] = e[3] ^ e[6] ^ e[7] ^ e[10] ^ e[11];
    assign e[4] = e[5] ^ e[6] ^ e[7] ^ e[12];
    assign e[8] = e[9] ^ e[10] ^ e[11] ^ e[12];
    assign e[0] = ^e[12:1];
    assign enc = e;

    // ---------------- SEC-DED decoder ----------------
    wire [3:0] syn;
    assign syn[0] = cw[1] ^ cw[3] ^ cw[5] ^ cw[7] ^ cw[9] ^ cw[11];
    assign syn[1] = cw[2] ^ cw[3] ^ cw[6] ^ cw[7] ^ cw[10] ^ cw[11];
    assign syn[2] = cw[4] ^ cw[5] ^ cw[6] ^ cw[7] ^ cw[12];
    assign syn[3] = cw[8] ^ cw[9] ^ cw[10] ^ cw[11] ^ cw[12];
    wire odd = ^cw;                          // overall parity of the word
    wire [12:0] flip = odd ? (13'd1 << syn) : 13'd0;  // syn 0: overall bit
    wire [12:0] fixed = cw ^ flip;
    assign dec = {fixed[12], fixed[11], fixed[10], fixed[9],
                  fixed[7], fixed[6], fixed[5], fixed[3]};
    assign sec = odd;                        // single error, corrected
    assign ded = ~odd & (syn != 4'd0);       // double error, detected

    // ---------------- library sampler ----------------
    wire n1, n2, n3, r1, r2, x1, x2, x3, o1, o2, o3;
    wire i1, i2, i4, i8, b2, b4, b8, t1, t2, t3, t4, t5, t6, s1, s2, s3, hi, lo;
    wire k1, k2, k3, k4, k5, k6, k7, dl, m1, m2, e1, e2;
    if12t__nand2_1   u_lib_nand2   (.A(a[0]), .B(b[0]), .Y(n1));
    if12t__nand3_1   u_lib_nand3   (.A(a[1]), .B(b[1]), .C(n1), .Y(n2));
    if12t__nand4_1   u_lib_nand4   (.A(a[2]), .B(b[2]), .C(n2), .D(a[3]), .Y(n3));
    if12t__nor2_1    u_lib_nor2    (.A(n3), .B(b[3]), .Y(r1));
    if12t__nor3_1    u_lib_nor3    (.A(r1), .B(a[4]), .C(b[4]), .Y(r2));
    if12t__aoi21_1   u_lib_aoi21   (.A1(r2), .A2(a[5]), .B1(b[5]), .Y(x1));
    if12t__aoi211_1  u_lib_aoi211  (.A1(x1), .A2(a[6]), .B1(b[6]), .C1(a[7]), .Y(x2));
    if12t__aoi22_1   u_lib_aoi22   (.A1(x2), .A2(b[7]), .B1(a[0]), .B2(b[1]), .Y(x3));
    if12t__oai21_1   u_lib_oai21   (.A1(x3), .A2(a[2]), .B1(b[3]), .Y(o1));
    if12t__oai211_1  u_lib_oai211  (.A1(o1), .A2(a[4]), .B1(b[5]), .C1(a[6]), .Y(o2));
    if12t__oai22_1   u_lib_oai22   (.A1(o2), .A2(b[7]), .B1(a[1]), .B2(b[2]), .Y(o3));
    if12t__inv_1     u_lib_inv1    (.A(o3), .Y(i1));
    if12t__inv_2     u_lib_inv2    (.A(i1), .Y(i2));
    if12t__inv_4     u_lib_inv4    (.A(i2), .Y(i4));
    if12t__inv_8     u_lib_inv8    (.A(i4), .Y(i8));
    if12t__buf_2     u_lib_buf2    (.A(i8), .X(b2));
    if12t__buf_4     u_lib_buf4    (.A(b2), .X(b4));
    if12t__buf_8     u_lib_buf8    (.A(b4), .X(b8));
    if12t__clkbuf_1 u_lib_clkbuf1 (.A(b8), .X(k1));
    if12t__clkinv_1 u_lib_clkinv1 (.A(k1), .Y(k2));
    if12t__clkbuf_2 u_lib_clkbuf2 (.A(k2), .X(k3));
    if12t__clkinv_2 u_lib_clkinv2 (.A(k3), .Y(k4));
    if12t__clkbuf_4 u_lib_clkbuf4 (.A(k4), .X(k5));
    if12t__clkinv_4 u_lib_clkinv4 (.A(k5), .Y(k6));
    if12t__clkbuf_8 u_lib_clkbuf8 (.A(k6), .X(k7));
    if12t__dlygate4sd3_1 u_lib_dlygate (.A(k7), .X(dl));
    // no output: Yosys would drop it as unused without the keep attribute
    (* keep *)
    if12t__diode_2   u_lib_diode   (.DIODE(dl));
    if12t__nand2_2   u_lib_nand2_2 (.A(dl), .B(a[3]), .Y(t1));
    if12t__nor2_2    u_lib_nor2_2  (.A(t1), .B(b[4]), .Y(t2));
    if12t__nand2_4   u_lib_nand2_4 (.A(t2), .B(a[5]), .Y(t3));
    if12t__nor2_4    u_lib_nor2_4  (.A(t3), .B(b[6]), .Y(t4));
    if12t__nand2_8   u_lib_nand2_8 (.A(t4), .B(a[7]), .Y(t5));
    if12t__nor2_8    u_lib_nor2_8  (.A(t5), .B(b[0]), .Y(t6));
    if12t__inv2p1n_1 u_lib_inv2p1n (.A(t6), .B(t6), .C(t6), .Y(s1));
    if12t__inv1p2n_1 u_lib_inv1p2n (.A(s1), .B(s1), .C(s1), .Y(s2));
    if12t__conb_1    u_lib_conb    (.HI(hi), .LO(lo));
    if12t__mullerc3_1 u_lib_mullerc3 (.A(s2), .B(s2), .C(s2), .CLK(lo), .CLKB(hi), .Y(s3));
    if12t__mux2_1    u_lib_mux2    (.A0(s3), .A1(a[1]), .S(b[2]), .X(m1));
    if12t__mux2i_1   u_lib_mux2i   (.A0(m1), .A1(b[3]), .S(a[4]), .Y(m2));
    if12t__xor2_1    u_lib_xor2    (.A(m2), .B(a[5]), .X(e1));
    if12t__xnor2_1   u_lib_xnor2   (.A(e1), .B(b[6]), .Y(e2));
    assign mix = {r2, x3, o3, e2};
endmodule
`default_nettype wire
