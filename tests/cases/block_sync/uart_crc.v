// if12t_sync: the synchronous proof block of the if12t library. A UART
// transmitter and receiver (8N1, 4 clocks a bit), a 4-byte FIFO on each side,
// a CRC-16/CCITT (poly 0x1021, init 0xFFFF) over every byte received and every
// byte sent, and error counters, and a sampler of the other storage cells (smp,
// at the end). About 160 flip-flops, all reset asynchronously
// by rst_n (the CRC registers and the synchroniser to 1s, the rest to 0); en=0
// freezes every register (a clock enable on the whole block).
//
// Host side: wr_en pushes wr_data into the TX FIFO (ignored when full); rd_en
// pops the RX FIFO head, which is always on rd_data (ignored when empty).
// Serial side: tx (idle 1), rx (through a two-flop synchroniser).
// RX: a start bit is a 0 seen when idle, checked again 2 clocks later (mid-bit);
// the 8 data bits (LSB first) and the stop bit are sampled every 4 clocks from
// there. A stop bit of 0 counts a framing error; a good byte goes into the RX
// FIFO (or counts an overflow when it is full) and into crc_rx.
// TX: when idle and the TX FIFO holds a byte, the byte is popped, crc_tx takes
// it, and start, 8 data bits and stop go out, 4 clocks each.
`default_nettype none
module if12t_sync (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        en,
    input  wire        wr_en,
    input  wire [7:0]  wr_data,
    input  wire        rd_en,
    input  wire        rx,
    output wire        tx,
    output wire [7:0]  rd_data,
    output wire        rx_empty,
    output wire        rx_full,
    output wire        tx_empty,
    output wire        tx_full,
    output wire [15:0] crc_rx,
    output wire [15:0] crc_tx,
    output wire [7:0]  ferr_cnt,
    output wire [7:0]  ovf_cnt,
    output wire        smp
);
    // ------------------------------------------------ RX synchroniser
    reg rx_m, rx_s;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin rx_m <= 1'b1; rx_s <= 1'b1; end   // idle line
        else if (en) begin rx_m <= rx; rx_s <= rx_m; end

    // ------------------------------------------------ RX state machine
    localparam [1:0] R_IDLE = 2'd0, R_START = 2'd1, R_DATA = 2'd2, R_STOP = 2'd3;
    reg [1:0] rstate;
    reg [1:0] rcnt;          // clock within a bit
    reg [2:0] rbit;          // data bit number
    reg [7:0] rsh;           // received bits, LSB first
    wire rbit_end = (rcnt == 2'd3);
    wire rx_done  = en && (rstate == R_STOP) && rbit_end;
    wire rx_good  = rx_done && rx_s;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rstate <= R_IDLE; rcnt <= 2'd0; rbit <= 3'd0; rsh <= 8'd0;
        end else if (en) begin
            case (rstate)
                R_IDLE: if (!rx_s) begin rstate <= R_START; rcnt <= 2'd0; end
                R_START:
                    if (rcnt == 2'd1) begin
                        rcnt <= 2'd0; rbit <= 3'd0;
                        rstate <= rx_s ? R_IDLE : R_DATA;
                    end else rcnt <= rcnt + 2'd1;
                R_DATA:
                    if (rbit_end) begin
                        rcnt <= 2'd0;
                        rsh <= {rx_s, rsh[7:1]};
                        if (rbit == 3'd7) rstate <= R_STOP;
                        else rbit <= rbit + 3'd1;
                    end else rcnt <= rcnt + 2'd1;
                default:   // R_STOP
                    if (rbit_end) begin rstate <= R_IDLE; rcnt <= 2'd0; end
                    else rcnt <= rcnt + 2'd1;
            endcase
        end

    // ------------------------------------------------ FIFOs
    wire rx_pop  = en && rd_en && !rx_empty;
    wire rx_push = rx_good && !rx_full;
    wire tx_push = en && wr_en && !tx_full;
    wire tx_pop;
    if12t_sync_fifo u_rxq (.clk(clk), .rst_n(rst_n), .push(rx_push), .pop(rx_pop),
                           .din(rsh), .dout(rd_data), .empty(rx_empty), .full(rx_full));
    wire [7:0] tx_head;
    if12t_sync_fifo u_txq (.clk(clk), .rst_n(rst_n), .push(tx_push), .pop(tx_pop),
                           .din(wr_data), .dout(tx_head), .empty(tx_empty), .full(tx_full));

    // ------------------------------------------------ TX
    reg       tbusy;
    reg [1:0] tcnt;
    reg [3:0] tbit;          // bits sent of the 10
    reg [9:0] tsh;           // stop, data, start (bit 0 on the line)
    assign tx_pop = en && !tbusy && !tx_empty;
    assign tx = tbusy ? tsh[0] : 1'b1;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            tbusy <= 1'b0; tcnt <= 2'd0; tbit <= 4'd0; tsh <= 10'd0;
        end else if (en) begin
            if (!tbusy) begin
                if (!tx_empty) begin
                    tbusy <= 1'b1; tcnt <= 2'd0; tbit <= 4'd0;
                    tsh <= {1'b1, tx_head, 1'b0};
                end
            end else if (tcnt == 2'd3) begin
                tcnt <= 2'd0;
                tsh <= {1'b1, tsh[9:1]};
                if (tbit == 4'd9) tbusy <= 1'b0;
                else tbit <= tbit + 4'd1;
            end else tcnt <= tcnt + 2'd1;
        end

    // ------------------------------------------------ CRCs and counters
    if12t_sync_crc u_crc_rx (.clk(clk), .rst_n(rst_n), .take(rx_good), .data(rsh),
                             .crc(crc_rx));
    if12t_sync_crc u_crc_tx (.clk(clk), .rst_n(rst_n), .take(tx_pop), .data(tx_head),
                             .crc(crc_tx));
    reg [7:0] ferr_q, ovf_q;
    assign ferr_cnt = ferr_q;
    assign ovf_cnt = ovf_q;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin ferr_q <= 8'd0; ovf_q <= 8'd0; end
        else begin
            if (rx_done && !rx_s) ferr_q <= ferr_q + 8'd1;
            if (rx_good && rx_full) ovf_q <= ovf_q + 8'd1;
        end

    // ------------------------------------------------ storage-cell sampler
    // The line tx delayed through the storage kinds the block above has not: a
    // register without reset (dfxtp), one with an enable and no reset (edfxtp), a
    // latch open while clk=0 (dlxtp behind a clock inverter, LATCH_MAP_FILE; open in
    // the other phase than the registers launch, so STA borrows no time through it),
    // inferred as a user would write them, and the 2x drives dfxtp_2 and dfrtp_2 and
    // the double-upset-tolerant latch hldut_1 (open while clk=1, ahead of the clk=0
    // latch: the pair passes smp4, which moves only at the rising edge, unchanged)
    // instantiated, so that every latch and flip-flop of the library is placed,
    // routed, timed and simulated here.
    reg smp1, smp3, smp_l;
    wire smp2, smp4, smp5;
    always @(posedge clk) smp1 <= tx;
    if12t__dfxtp_2 u_lib_dfxtp2 (.CLK(clk), .D(smp1), .Q(smp2));
    always @(posedge clk) if (en) smp3 <= smp2;
    if12t__dfrtp_2 u_lib_dfrtp2 (.CLK(clk), .D(smp3), .RESET_B(rst_n), .Q(smp4));
    if12t__hldut_1 u_lib_hldut (.CLK(clk), .D(smp4), .Q(smp5));
    always @* if (!clk) smp_l = smp5;
    assign smp = smp_l;
endmodule

// 4 x 8 FIFO: head on dout, push and pop in the same clock allowed.
module if12t_sync_fifo (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       push,
    input  wire       pop,
    input  wire [7:0] din,
    output wire [7:0] dout,
    output wire       empty,
    output wire       full
);
    reg [7:0] mem [0:3];
    reg [1:0] wp, rp;
    reg [2:0] n;
    integer i;
    assign dout = mem[rp];
    assign empty = (n == 3'd0);
    assign full = n[2];
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            wp <= 2'd0; rp <= 2'd0; n <= 3'd0;
            for (i = 0; i < 4; i = i + 1) mem[i] <= 8'd0;
        end else begin
            if (push) begin mem[wp] <= din; wp <= wp + 2'd1; end
            if (pop) rp <= rp + 2'd1;
            if (push && !pop) n <= n + 3'd1;
            else if (pop && !push) n <= n - 3'd1;
        end
endmodule

// CRC-16/CCITT, one byte a clock when take=1: the byte's 8 bits, MSB first,
// through the 0x1021 shift register, unrolled.
module if12t_sync_crc (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        take,
    input  wire [7:0]  data,
    output reg  [15:0] crc
);
    function [15:0] step8(input [15:0] c, input [7:0] d);
        integer k;
        reg [15:0] x;
        begin
            x = c;
            for (k = 7; k >= 0; k = k - 1)
                x = (x[15] ^ d[k]) ? ((x << 1) ^ 16'h1021) : (x << 1);
            step8 = x;
        end
    endfunction
    always @(posedge clk or negedge rst_n)
        if (!rst_n) crc <= 16'hffff;
        else if (take) crc <= step8(crc, data);
endmodule
`default_nettype wire
