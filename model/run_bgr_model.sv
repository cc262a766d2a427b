`timescale 1ns / 1ps

module run_bgr_model;

`include `BGR_PARAMS

  real vdd = 0, celsius = 27, supply, temperature;
  real vref1, vref2;
  logic [2:0] trim;
  integer code, count, index;

  bgr_model dut (
      .VDD(vdd),
      .CELSIUS(celsius),
      .TRIM2(trim[2]),
      .TRIM1(trim[1]),
      .TRIM0(trim[0]),
      .VREF1(vref1),
      .VREF2(vref2)
  );

  initial begin
    if (!$value$plusargs("vdd=%f", supply)) $fatal(1, "no +vdd=");
    if (!$value$plusargs("code=%d", code)) $fatal(1, "no +code=");
    if (!$value$plusargs("count=%d", count)) $fatal(1, "no +count=");
    trim = code;
    vdd = supply;
    #(START_TIME * 1s + 1ms);

    for (index = 0; index < count; index = index + 1) begin
      if (!$value$plusargs($sformatf("celsius%0d=%%f", index), temperature)) $fatal(1, "no +celsius%0d=", index);
      celsius = temperature;
      #1us;
      $display("model: celsius=%.6f vref1=%.12e vref2=%.12e", celsius, vref1, vref2);
    end
    $display("model: done");
    $finish(0);
  end

endmodule
