// ----------------------------------------------------------------------------
// ilcm_track_cosim.sv    vector ports for ngspice d_cosim
// ----------------------------------------------------------------------------
// d_cosim and vlnggen order ports their own way, so every input travels in
// one vector and every output in another.

`timescale 1ps/1ps

module ilcm_track_cosim (
    input  wire [9:0] in_bits,               // clk rst_n hold bbi code_init[5:0]
    output wire [5:0] out_bits               // code[5:0]
);

    ilcm_track track (
        .clk       (in_bits[9]),
        .rst_n     (in_bits[8]),
        .hold      (in_bits[7]),
        .bbi       (in_bits[6]),
        .code_init (in_bits[5:0]),
        .code      (out_bits)
    );

endmodule
