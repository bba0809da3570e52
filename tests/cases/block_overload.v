// =============================================================================
// block_overload.v  One net loaded past max_capacitance
// =============================================================================

// Twenty inputs of dsm_xnor2_2 on one dsm_inv_2, about 83 fF of pins against a
// max_capacitance of 71.178 fF, for the flow's capacitance gate.
module block_overload (
    input  a,
    input  b,
    output [19:0] y
);
    wire line;

    dsm_inv_2 driver (.A(a), .Y(line));
    dsm_xnor2_2 sink0  (.A(line), .B(b), .Y(y[0]));
    dsm_xnor2_2 sink1  (.A(line), .B(b), .Y(y[1]));
    dsm_xnor2_2 sink2  (.A(line), .B(b), .Y(y[2]));
    dsm_xnor2_2 sink3  (.A(line), .B(b), .Y(y[3]));
    dsm_xnor2_2 sink4  (.A(line), .B(b), .Y(y[4]));
    dsm_xnor2_2 sink5  (.A(line), .B(b), .Y(y[5]));
    dsm_xnor2_2 sink6  (.A(line), .B(b), .Y(y[6]));
    dsm_xnor2_2 sink7  (.A(line), .B(b), .Y(y[7]));
    dsm_xnor2_2 sink8  (.A(line), .B(b), .Y(y[8]));
    dsm_xnor2_2 sink9  (.A(line), .B(b), .Y(y[9]));
    dsm_xnor2_2 sink10 (.A(line), .B(b), .Y(y[10]));
    dsm_xnor2_2 sink11 (.A(line), .B(b), .Y(y[11]));
    dsm_xnor2_2 sink12 (.A(line), .B(b), .Y(y[12]));
    dsm_xnor2_2 sink13 (.A(line), .B(b), .Y(y[13]));
    dsm_xnor2_2 sink14 (.A(line), .B(b), .Y(y[14]));
    dsm_xnor2_2 sink15 (.A(line), .B(b), .Y(y[15]));
    dsm_xnor2_2 sink16 (.A(line), .B(b), .Y(y[16]));
    dsm_xnor2_2 sink17 (.A(line), .B(b), .Y(y[17]));
    dsm_xnor2_2 sink18 (.A(line), .B(b), .Y(y[18]));
    dsm_xnor2_2 sink19 (.A(line), .B(b), .Y(y[19]));
endmodule
