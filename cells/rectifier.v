(* blackbox *)
module rectifier (
    inout  inp,
    inout  inn,
    inout  vout,
    inout  vdd,
    input  mode,
    inout  vss
);
endmodule
