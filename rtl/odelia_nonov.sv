// the cell odelia_nonov gate for gate, with the schematic's instance names, which the flow's
// constraints name: a phase rises only after the other phase has fallen and passed through its
// feedback delay
module odelia_nonov (
    input  wire clk,
    output wire ph1,
    output wire ph2
);

    wire clkb, d1, d2, d1_1, d2_1;

    sg13g2_inv_1  xinv (.A(clk),  .Y(clkb));
    sg13g2_nor2_1 xn1  (.A(clkb), .B(d2), .Y(ph1));
    sg13g2_nor2_1 xn2  (.A(clk),  .B(d1), .Y(ph2));

    // feedback delays: logically nothing, so keep holds them through yosys, and the flow makes
    // them dont_touch through placement, whose remove_buffers takes two of them out otherwise.
    // the rc between each pair (an rppd 1x118 um into a 10x10 um cmim) is a plain net here: the
    // flow's minimum dead time stands for it, built from hold buffers, and the logic bench gives
    // the net a 3 ns interconnect delay.
    (* keep *) sg13g2_dlygate4sd3_1 xd1_1 (.A(ph1),  .X(d1_1));
    (* keep *) sg13g2_dlygate4sd3_1 xd1_2 (.A(d1_1), .X(d1));
    (* keep *) sg13g2_dlygate4sd3_1 xd2_1 (.A(ph2),  .X(d2_1));
    (* keep *) sg13g2_dlygate4sd3_1 xd2_2 (.A(d2_1), .X(d2));

endmodule
