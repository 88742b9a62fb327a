// Behavioural reference of if12t_sync (uart_crc.v) for the simulations: same ports
// and cycle behaviour, written as one clocked process over queues and counters
// (no submodules, no state encoding of the RTL). Spec in uart_crc.v's header.
`default_nettype none
module if12t_sync_ref (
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
    output reg  [15:0] crc_rx,
    output reg  [15:0] crc_tx,
    output reg  [7:0]  ferr_cnt,
    output reg  [7:0]  ovf_cnt,
    output reg         smp
);
    localparam integer BIT = 4;     // clocks a bit
    localparam integer DEPTH = 4;

    // queues as arrays with a head index and a fill count
    reg [7:0] rq [0:DEPTH-1];
    reg [7:0] tq [0:DEPTH-1];
    integer rq_head, rq_fill, tq_head, tq_fill;

    // receiver: phase -1 idle, 0 start check, 1..8 data bits, 9 stop bit
    reg     sync1, sync2;
    integer r_phase, r_clocks;
    reg [7:0] r_byte;
    // transmitter: t_left = line bits still to send (0 = idle)
    integer t_left, t_clocks;
    reg [9:0] t_frame;

    assign rd_data  = rq[rq_head];
    assign rx_empty = (rq_fill == 0);
    assign rx_full  = (rq_fill == DEPTH);
    assign tx_empty = (tq_fill == 0);
    assign tx_full  = (tq_fill == DEPTH);
    assign tx = (t_left == 0) ? 1'b1 : t_frame[0];

    function [15:0] crc_byte(input [15:0] c, input [7:0] d);
        integer k;
        reg fb;
        begin
            crc_byte = c;
            for (k = 7; k >= 0; k = k - 1) begin
                fb = crc_byte[15] ^ d[k];
                crc_byte = {crc_byte[14:0], 1'b0};
                if (fb) crc_byte = crc_byte ^ 16'h1021;
            end
        end
    endfunction

    integer i;
    reg take_rx, push_rx, pop_rx, push_tx, pop_tx;
    reg [7:0] head_tx, new_byte;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (i = 0; i < DEPTH; i = i + 1) begin rq[i] = 8'd0; tq[i] = 8'd0; end
            rq_head = 0; rq_fill = 0; tq_head = 0; tq_fill = 0;
            sync1 = 1'b1; sync2 = 1'b1; r_phase = -1; r_clocks = 0; r_byte = 8'd0;
            t_left = 0; t_clocks = 0; t_frame = 10'd0;
            crc_rx = 16'hffff; crc_tx = 16'hffff; ferr_cnt = 8'd0; ovf_cnt = 8'd0;
        end else if (en) begin
            // everything below reads the state before this edge
            take_rx = 1'b0; new_byte = r_byte;
            pop_rx = rd_en && (rq_fill != 0);
            push_tx = wr_en && (tq_fill != DEPTH);
            pop_tx = (t_left == 0) && (tq_fill != 0);
            head_tx = tq[tq_head];
            // receiver, on the synchronised line (sync2)
            if (r_phase < 0) begin
                if (!sync2) begin r_phase = 0; r_clocks = 0; end
            end else if (r_phase == 0) begin
                if (r_clocks == BIT / 2 - 1) begin
                    r_clocks = 0;
                    r_phase = sync2 ? -1 : 1;
                end else r_clocks = r_clocks + 1;
            end else if (r_clocks == BIT - 1) begin
                r_clocks = 0;
                if (r_phase <= 8) begin
                    new_byte = {sync2, r_byte[7:1]};
                    r_phase = r_phase + 1;
                end else begin                  // stop bit
                    r_phase = -1;
                    if (sync2) take_rx = 1'b1;
                    else ferr_cnt = ferr_cnt + 8'd1;
                end
            end else r_clocks = r_clocks + 1;
            push_rx = take_rx && (rq_fill != DEPTH);
            if (take_rx) begin
                crc_rx = crc_byte(crc_rx, r_byte);
                if (rq_fill == DEPTH) ovf_cnt = ovf_cnt + 8'd1;
            end
            if (push_rx) rq[(rq_head + rq_fill) % DEPTH] = r_byte;
            if (pop_rx) rq_head = (rq_head + 1) % DEPTH;
            rq_fill = rq_fill + push_rx - pop_rx;
            r_byte = new_byte;
            sync2 = sync1; sync1 = rx;
            // transmitter
            if (pop_tx) begin
                t_frame = {1'b1, head_tx, 1'b0}; t_left = 10; t_clocks = 0;
                crc_tx = crc_byte(crc_tx, head_tx);
            end else if (t_left != 0) begin
                if (t_clocks == BIT - 1) begin
                    t_clocks = 0; t_frame = {1'b1, t_frame[9:1]}; t_left = t_left - 1;
                end else t_clocks = t_clocks + 1;
            end
            if (push_tx) tq[(tq_head + tq_fill) % DEPTH] = wr_data;
            if (pop_tx) tq_head = (tq_head + 1) % DEPTH;
            tq_fill = tq_fill + push_tx - pop_tx;
        end
    end

    // the sampler: tx through four registers (the third takes a new value only
    // while en=1, the fourth is cleared by rst_n) and a latch open while clk=0
    reg [3:0] sr;
    always @(posedge clk) begin
        sr[0] <= tx; sr[1] <= sr[0];
        if (en) sr[2] <= sr[1];
    end
    always @(posedge clk or negedge rst_n)
        if (!rst_n) sr[3] <= 1'b0;
        else sr[3] <= sr[2];
    always @(clk or sr[3]) if (!clk) smp = sr[3];
endmodule
`default_nettype wire
