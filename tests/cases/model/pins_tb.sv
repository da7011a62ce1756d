// trim and lowpass pins unknown and known, with vss off ground and a low supply at the end
`timescale 1ns/1ps
`default_nettype none

module pins_tb;

  real vdd = 2.0;
  real vss = 0.2;
  real in = 0.2;
  real out, vcm;
  logic [4:0] trim = 5'bx;
  logic lowpass = 0;

  alfit dut (
    .vdd(vdd), .vss(vss), .in(in), .out(out), .vcm(vcm),
    .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]), .trim4(trim[4]), .lowpass(lowpass)
  );

  initial begin
    #100.5;
    $display("out_unknown_v = %.6g", out);
    $display("vcm_unknown_v = %.6g", vcm);

    trim = 5'd14;
    repeat (20000) begin
      in = vcm;
      #1;
    end
    $display("out_known_v = %.6g", out);
    $display("vcm_known_v = %.6g", vcm);

    trim = 5'b1x110;
    #100;
    $display("out_unknown_again_v = %.6g", out);

    trim = 5'd14;
    lowpass = 1'bx;
    #100;
    $display("out_lowpass_unknown_v = %.6g", out);

    // 10 mV on in passes to out in lowpass only
    lowpass = 1;
    repeat (20000) begin
      in = vcm + 0.01;
      #1;
    end
    $display("out_lowpass_v = %.6g", out);

    vdd = vss + 1.5;
    #100;
    $display("out_low_supply_v = %.6g", out);
    $finish;
  end

endmodule

`default_nettype wire
