// Hand-written test case for flow/routed_to_spice.py, in the form of the flow's 6_final.v.
module top (a,
    clk,
    y);
 input [1:0] a;
 input clk;
 output y;

 wire \hold[0] ;
 wire net1;

 sky130_fd_sc_hd__and2_1 \gate[0].and  (.A(a[0]),
    .B(a[1]),
    .X(\hold[0] ));
 sky130_fd_sc_hd__dfxtp_1 flop (.D(\hold[0] ),
    .Q(net1),
    .CLK(clk));
 sky130_fd_sc_hd__buf_2 _7_ (.A(net1),
    .X(net2));
 assign y = net2;
endmodule
