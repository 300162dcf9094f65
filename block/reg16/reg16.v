// reg16: a 16-bit register on the library's cells
//
// Bits 0 to 3 are uvera_scff_1, bits 4 to 7 uvera_scffm_1 and bits 8 to 11
// uvera_ddcg_1. Bits 12 to 15 stand on the kit's dfxtp_1 until scff_2 is
// drawn. chg0 says whether d[0] differs from the stored q[0]
// (uvera_dqcmp_1), par01 is q[0] ^ q[1] (uvera_xor2_1).
module reg16 (
    input         clk,
    input  [15:0] d,
    output [15:0] q,
    output        chg0,
    output        par01
);
    genvar i;

    // nibble 0 on the split-controlled flop
    generate
        for (i = 0; i < 4; i = i + 1) begin : scff
            uvera_scff_1 bit_reg (.CLK(clk), .D(d[i]), .Q(q[i]));
        end
    endgenerate

    // nibble 1 on the aging-mitigated flop
    generate
        for (i = 4; i < 8; i = i + 1) begin : scffm
            uvera_scffm_1 bit_reg (.CLK(clk), .D(d[i]), .Q(q[i]));
        end
    endgenerate

    // nibble 2 on the data-driven clock-gated flop
    generate
        for (i = 8; i < 12; i = i + 1) begin : ddcg
            uvera_ddcg_1 bit_reg (.CLK(clk), .D(d[i]), .Q(q[i]));
        end
    endgenerate

    // nibble 3 on the kit's flop until scff_2 is drawn
    generate
        for (i = 12; i < 16; i = i + 1) begin : kit
            sky130_fd_sc_hd__dfxtp_1 bit_reg (.CLK(clk), .D(d[i]), .Q(q[i]));
        end
    endgenerate

    // compare and parity cells
    uvera_dqcmp_1 cmp0 (.D(d[0]), .Q(q[0]), .CHG(chg0));
    uvera_xor2_1 par (.A(q[0]), .B(q[1]), .X(par01));
endmodule
