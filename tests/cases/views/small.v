// made-up jerwin with one cell
(* blackbox *)
module jerwin (
    inout  vdd,
    inout  vss,
    inout  in0,
    output iwin, flag0,
    input  cal
);
endmodule
