// blackbox of the hard macro, for placement and connectivity only
(* blackbox *)
module bisphase_bandpass (
    inout  vdd,
    inout  vss,
    input  clk,
    input  rst_n,
    input  pd,
    input  vcm,
    input  in_p,
    input  in_n,
    inout  bp_p,
    inout  bp_n,
    inout  lp_p,
    inout  lp_n
);
endmodule
