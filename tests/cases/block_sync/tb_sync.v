// Testbench of the synchronous proof block: the design under test (module
// if12t_sync: the RTL uart_crc.v, or the routed netlist with the cells' Verilog
// models) against the behavioural reference if12t_sync_ref, with a real clock
// (period 10 ns) and seeded random stimulus; every output compared every cycle.
//   iverilog -g2012 -DSEED=1 -DCYCLES=40000 tb_sync.v <dut files> uart_crc_ref.v
// Stimulus: inputs change on the falling edge; outputs are compared just before
// each rising edge. rx is the reference's own tx looped back (so whole frames
// arrive), with stretches of random line noise (framing errors, false starts);
// en drops at random for 1 to 8 cycles; rst_n is pulsed low at random times inside
// the cycle (asynchronous) and released on a falling edge. Host reads and writes
// at random rates that change over the run, so both FIFOs also run full and empty.
// Prints "IDF_SIM cycles N mismatches M bytes_rx R bytes_tx T" and a coverage line
// "IDF_COVER ..." (cycles with a full FIFO, overflow and framing-error events, resets,
// cycles with en=0).
`timescale 1ns/1ps
`ifndef SEED
 `define SEED 1
`endif
`ifndef CYCLES
 `define CYCLES 40000
`endif
module tb;
    reg clk = 1'b0, rst_n = 1'b0, en = 1'b0, wr_en = 1'b0, rd_en = 1'b0, rx = 1'b1;
    reg [7:0] wr_data = 8'd0;
    wire tx0, tx1, re0, re1, rf0, rf1, te0, te1, tf0, tf1, sm0, sm1;
    wire [7:0] rd0, rd1, fe0, fe1, ov0, ov1;
    wire [15:0] cr0, cr1, ct0, ct1;
    if12t_sync dut (.clk(clk), .rst_n(rst_n), .en(en), .wr_en(wr_en), .wr_data(wr_data),
        .rd_en(rd_en), .rx(rx), .tx(tx0), .rd_data(rd0), .rx_empty(re0), .rx_full(rf0),
        .tx_empty(te0), .tx_full(tf0), .crc_rx(cr0), .crc_tx(ct0), .ferr_cnt(fe0),
        .ovf_cnt(ov0), .smp(sm0));
    if12t_sync_ref golden (.clk(clk), .rst_n(rst_n), .en(en), .wr_en(wr_en),
        .wr_data(wr_data), .rd_en(rd_en), .rx(rx), .tx(tx1), .rd_data(rd1),
        .rx_empty(re1), .rx_full(rf1), .tx_empty(te1), .tx_full(tf1), .crc_rx(cr1),
        .crc_tx(ct1), .ferr_cnt(fe1), .ovf_cnt(ov1), .smp(sm1));

    wire [69:0] got = {tx0, rd0, re0, rf0, te0, tf0, cr0, ct0, fe0, ov0, sm0};
    wire [69:0] want = {tx1, rd1, re1, rf1, te1, tf1, cr1, ct1, fe1, ov1, sm1};

    always #5 clk = ~clk;
    reg [7:0] ov0_last = 8'd0, fe_last = 8'd0;

    integer seed, cyc, bad, noise, off, wr_pct, rd_pct, nrx, ntx;
    integer n_rfull, n_tfull, n_ovf, n_ferr, n_reset, n_off;
    initial begin
        seed = `SEED; bad = 0; noise = 0; off = 0; wr_pct = 30; rd_pct = 30;
        nrx = 0; ntx = 0;
        n_rfull = 0; n_tfull = 0; n_ovf = 0; n_ferr = 0; n_reset = 0; n_off = 0;
        // reset released on a falling edge
        @(negedge clk); @(negedge clk); rst_n = 1'b1; en = 1'b1;
        for (cyc = 0; cyc < `CYCLES; cyc = cyc + 1) begin
            @(negedge clk);
            // host rates (percent of cycles) change every 2000 cycles: a byte
            // takes 40 cycles on the line, so 0-1 % starves or fills a FIFO and
            // 50 % keeps it drained or full
            if (cyc % 2000 == 0) begin
                case ({$random(seed)} % 4)
                    0: wr_pct = 0; 1: wr_pct = 2; 2: wr_pct = 4; default: wr_pct = 50;
                endcase
                case ({$random(seed)} % 4)
                    0: rd_pct = 0; 1: rd_pct = 1; 2: rd_pct = 3; default: rd_pct = 50;
                endcase
            end
            wr_en = ({$random(seed)} % 100) < wr_pct;
            wr_data = $random(seed);
            rd_en = ({$random(seed)} % 100) < rd_pct;
            if (rd_en && !re1) nrx = nrx + 1;
            if (wr_en && !tf1) ntx = ntx + 1;
            // enable: off for 1..4 cycles now and then
            if (off > 0) begin off = off - 1; en = (off == 0); n_off = n_off + 1; end
            else if ({$random(seed)} % 100 == 0) begin off = 1 + {$random(seed)} % 8; en = 1'b0; end
            // line: loopback, or a burst of noise
            if (noise > 0) noise = noise - 1;
            else if ({$random(seed)} % 3000 == 0) noise = 20 + {$random(seed)} % 200;
            rx = noise ? $random(seed) : tx1;
            // asynchronous reset, rarely, at a random time within the high phase
            if ({$random(seed)} % 2500 == 0) begin
                @(posedge clk); #({$random(seed)} % 4 + 0.5);
                rst_n = 1'b0; n_reset = n_reset + 1;
                @(negedge clk); rst_n = 1'b1;
            end
            // compare just before the next rising edge
            #4.5;
            n_rfull = n_rfull + rf1; n_tfull = n_tfull + tf1;
            if (ov1 != ov0_last) n_ovf = n_ovf + 1;
            if (fe1 != fe_last) n_ferr = n_ferr + 1;
            ov0_last = ov1; fe_last = fe1;
            if (got !== want) begin
                bad = bad + 1;
                if (bad <= 10)
                    $display("MISMATCH cycle %0d t=%0t: dut %h ref %h", cyc, $time, got, want);
            end
        end
        $display("IDF_SIM cycles %0d mismatches %0d bytes_rx %0d bytes_tx %0d",
                 cyc, bad, nrx, ntx);
        $display("IDF_COVER rx_full %0d tx_full %0d overflow %0d frame_err %0d resets %0d en_off %0d",
                 n_rfull, n_tfull, n_ovf, n_ferr, n_reset, n_off);
        $finish;
    end
endmodule
