// damtrim: fully differential adc driver, an analog hard macro, as the digital top sees it

(* blackbox *)
module damtrim (
    inout wire inp,
    inout wire inn,
    inout wire outp,
    inout wire outn,
    inout wire vocm,
    inout wire ib,
    input wire pd,
    input wire t5,
    input wire t4,
    input wire t3,
    input wire t2,
    input wire t1,
    input wire t0,
    inout wire vdd,
    inout wire vss
);
endmodule
