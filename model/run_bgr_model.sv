`timescale 1ns / 1ps

module run_bgr_model;

`include `BGR_PARAMS

  real vdd = 0, celsius = 27, vtest = 0, supply, temperature, level;
  real vref1, vref2, vref2r;
  logic [2:0] trim;
  integer code, count, index;

  bgr_model dut (
      .VDD(vdd),
      .CELSIUS(celsius),
      .TRIM2(trim[2]),
      .TRIM1(trim[1]),
      .TRIM0(trim[0]),
      .VTEST(vtest),
      .VREF1(vref1),
      .VREF2(vref2),
      .VREF2R(vref2r)
  );

  // each point is a power-up with its inputs set before the supply rises, as in the transistor runs
  initial begin
    if (!$value$plusargs("count=%d", count)) $fatal(1, "no +count=");
    for (index = 0; index < count; index = index + 1) begin
      if (!$value$plusargs($sformatf("vdd%0d=%%f", index), supply)) $fatal(1, "no +vdd%0d=", index);
      if (!$value$plusargs($sformatf("code%0d=%%d", index), code)) $fatal(1, "no +code%0d=", index);
      if (!$value$plusargs($sformatf("celsius%0d=%%f", index), temperature)) $fatal(1, "no +celsius%0d=", index);
      if (!$value$plusargs($sformatf("vtest%0d=%%f", index), level)) $fatal(1, "no +vtest%0d=", index);
      if (code < 0 || code > 7) $fatal(1, "+code%0d=%0d lies outside 0 to 7", index, code);

      vdd = 0;
      #1us;
      trim = code;
      celsius = temperature;
      vtest = level;
      vdd = supply;
      #(START_TIME * 1s + 1ms);
      $display("model: point=%0d vdd=%.12e code=%0d celsius=%.12e vtest=%.12e vref1=%.12e vref2=%.12e vref2r=%.12e",
               index, vdd, trim, celsius, vtest, vref1, vref2, vref2r);
    end
    $display("model: done");
    $finish(0);
  end

endmodule
