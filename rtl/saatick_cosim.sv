`timescale 1ps/1ps
// saatick_cosim: d_cosim wrapper of saatick_ctrl: one input vector and the outputs in
// two vectors of equal width.
//
// Why two outputs: both d_cosim shims of ngspice 45 move at most 32 bits per port
// (Verilator: `1 << bit` on an int in verilator_shim.cpp, so bits 32..43 of a 44-bit
// port land on bits 0..11; Icarus: the 32-bit aval of vpi vecval). A single 44-bit
// output was run and corrupted therm (doc/failures/rtl-cosim-port-width.md). Verilator
// orders the ports of its model class by C type (8, 16, 32, 64 bits) before vlnggen
// reads them, Icarus by declaration: dout_a and dout_b are both 22 bits (one C type)
// and declared in alphabetical order, so d_cosim's output list is dout_a then dout_b
// with either simulator.
//
// d_cosim pin order is MSB first: the input list is din[29] .. din[0]; the output list
// is dout_a[21] .. dout_a[0], then dout_b[21] .. dout_b[0].
//
// din[29:0]                         dout_a[21:0]
//   29     ref_clk                    21..7   therm[14:0]  (21 = therm14)
//   28     rst_n                      6       prop_s
//   27     bb (1 = up)                5       prop_l
//   26     loop_en                    4..3    rng[1:0]
//   25     ovr_en                     2..0    p[2:0]
//   24..23 ovr_rng[1:0]             dout_b[21:0]
//   22..15 ovr_band[7:0]              21..14  band[7:0]
//   14..12 ovr_p[2:0]                 13      lock
//   11..0  ovr_int[11:0]              12      gear (1 = tracking)
//                                     11..0   integ[11:0] (4.8, observation)
module saatick_cosim (
    input  logic [29:0] din,
    output logic [21:0] dout_a,
    output logic [21:0] dout_b
);
    saatick_ctrl u_ctrl (
        .ref_clk (din[29]),
        .rst_n   (din[28]),
        .bb      (din[27]),
        .loop_en (din[26]),
        .ovr_en  (din[25]),
        .ovr_rng (din[24:23]),
        .ovr_band(din[22:15]),
        .ovr_p   (din[14:12]),
        .ovr_int (din[11:0]),
        .therm   (dout_a[21:7]),
        .prop_s  (dout_a[6]),
        .prop_l  (dout_a[5]),
        .rng     (dout_a[4:3]),
        .p       (dout_a[2:0]),
        .band    (dout_b[21:14]),
        .lock    (dout_b[13]),
        .gear    (dout_b[12]),
        .integ   (dout_b[11:0])
    );
endmodule
