// Yosys latch map for if12t (LATCH_MAP_FILE): transparent-high latch onto
// if12t__dlxtp_1 (D, GATE -> Q); a transparent-low latch is the same cell with
// its gate through a clock inverter.
module $_DLATCH_P_(input E, input D, output Q);
    if12t__dlxtp_1 _TECHMAP_REPLACE_ (
        .D(D),
        .GATE(E),
        .Q(Q)
        );
endmodule

module $_DLATCH_N_(input E, input D, output Q);
    wire gate;
    if12t__clkinv_1 _TECHMAP_REPLACE_gate (
        .A(E),
        .Y(gate)
        );
    if12t__dlxtp_1 _TECHMAP_REPLACE_ (
        .D(D),
        .GATE(gate),
        .Q(Q)
        );
endmodule
