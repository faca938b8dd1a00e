(* blackbox *)
module rectifier (
    inout  inp,
    inout  inn,
    inout  vout,
    inout  vdd,
    input  mode,
    input  shorting,
    inout  vss
);
endmodule
