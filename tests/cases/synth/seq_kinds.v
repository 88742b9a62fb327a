// Every storage kind a design may ask Yosys for: transparent-high and -low
// latches, a plain flip-flop, asynchronous reset and set, and a clock enable.
// tests/test_synth_map.py maps it with the platform's latch map and dfflibmap on
// lib/if12t__tt_025C_1v80.lib and checks which if12t cells come out.
module seq_kinds (
    input  wire clk, rst_n, set_n, en, g, d,
    output reg  q_lat, q_latn, q_ff, q_rst, q_set, q_en
);
    always @* if (g)  q_lat  = d;
    always @* if (!g) q_latn = d;
    always @(posedge clk) q_ff <= d;
    always @(posedge clk or negedge rst_n) if (!rst_n) q_rst <= 1'b0; else q_rst <= d;
    always @(posedge clk or negedge set_n) if (!set_n) q_set <= 1'b1; else q_set <= d;
    always @(posedge clk) if (en) q_en <= d;
endmodule
