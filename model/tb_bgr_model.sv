`timescale 1ns / 1ps

module tb_bgr_model;

`include `BGR_PARAMS

  localparam real LOW_SUPPLY = 2.8;
  localparam real HIGH_SUPPLY = 4.5;
  localparam real VREF1_MIN = 1.12;
  localparam real VREF1_MAX = 1.30;
  localparam real EXACT = 1e-9;

  real vdd = 0, celsius = 27, vtest = 0;
  real vref1, vref2, vref2r;
  logic [2:0] trim = 3'b100;
  integer checks = 0, failures = 0, code, sample;
  realtime crossed, returned;
  real cold, hot, base1, base2, slope[0:7];
  real application1, null_level, previous;
  integer index;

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

  function automatic logic finite(input real value);
    return value - value == 0;
  endfunction

  function automatic logic near(input real value, input real expected);
    return value - expected < EXACT && expected - value < EXACT;
  endfunction

  function automatic real offset(input real at);
    return at - REFERENCE_CELSIUS;
  endfunction

  function automatic real application_shift(input real at);
    return SHIFT_AT_REFERENCE + SHIFT_SLOPE * offset(at) + SHIFT_CURVATURE * offset(at) ** 2;
  endfunction

  function automatic real test_shift(input real at);
    return TEST_SHIFT_AT_REFERENCE + TEST_SHIFT_SLOPE * offset(at) + TEST_SHIFT_CURVATURE * offset(at) ** 2;
  endfunction

  function automatic real test_gain(input real at);
    return TEST_GAIN_AT_REFERENCE + TEST_GAIN_SLOPE * offset(at);
  endfunction

  function automatic real null_offset(input real at);
    return NULL_OFFSET_AT_REFERENCE + NULL_OFFSET_SLOPE * offset(at);
  endfunction

  task automatic check(input logic condition, input string what);
    checks = checks + 1;
    if (condition !== 1'b1) begin
      failures = failures + 1;
      $display({"fail at %.3f us: %s (VDD %.4f V, %.1f C, code %0d, VTEST %.6f V,",
                " VREF1 %.6f V, VREF2 %.6f V, VREF2R %.6f V)"},
               $realtime / 1e3, what, vdd, celsius, trim, vtest, vref1, vref2, vref2r);
    end
  endtask

  task automatic check_off(input string what);
    check(vref1 == 0 && vref2 == 0 && vref2r == 0, what);
  endtask

  task automatic check_running(input string what);
    check(vref1 >= VREF1_MIN && vref1 <= VREF1_MAX && vref2 > 0 && vref2 < vref1, what);
  endtask

  // steps of 100 ns; the target is set exactly at the end
  task automatic ramp(input real target);
    real start;
    integer step;
    start = vdd;
    for (step = 1; step < 100; step = step + 1) begin
      #100ns;
      vdd = start + (target - start) * step / 100;
      if (vdd >= START_SUPPLY && crossed < 0) crossed = $realtime;
    end
    #100ns;
    vdd = target;
    if (vdd >= START_SUPPLY && crossed < 0) crossed = $realtime;
  endtask

  task automatic wait_until(input realtime moment);
    if (moment > $realtime) #(moment - $realtime);
  endtask

  // every change of an output, not only the sample points
  always @(vref1 or vref2 or vref2r)
    check(finite(vref1) && finite(vref2) && finite(vref2r), "an output is not finite");
  always @(vref2r) check(vref2r >= 0, "VREF2R is negative");

  initial begin
    crossed = -1;
    check(STOP_SUPPLY < START_SUPPLY && START_SUPPLY <= LOW_SUPPLY && START_TIME > 0,
          $sformatf("thresholds: stop %.4f V, start %.4f V, time %g s", STOP_SUPPLY, START_SUPPLY, START_TIME));

    // a supply that rests below the start supply
    ramp(START_SUPPLY - 0.01);
    #(2 * START_TIME * 1s);
    check_off("runs below the start supply");

    // start at exactly 2.8 V
    ramp(LOW_SUPPLY);
    check(crossed >= 0, "the ramp never crossed the start supply");
    for (sample = 0; sample < 10; sample = sample + 1) begin
      wait_until(crossed + START_TIME * 1s * sample / 10);
      check_off("runs before the start-up time");
    end
    wait_until(crossed + START_TIME * 1s - 1ns);
    check_off("runs before the start-up time");
    #2ns;
    check_running("does not run after the start-up time");
    check(vref2r == 0, "VREF2R is not 0 with VTEST at VSS");
    check(near(vref2 - vref1, application_shift(celsius)), "VREF2 does not take the application's shift");
    celsius = 0;
    #1us check_running("out of range at 0 C");
    celsius = 70;
    #1us check_running("out of range at 70 C");

    // a larger code gives a larger slope over temperature
    for (code = 0; code < 8; code = code + 1) begin
      trim = code;
      celsius = 0;
      #1us cold = vref1;
      celsius = 70;
      #1us hot = vref1;
      slope[code] = (hot - cold) / 70;
      if (code > 0)
        check(slope[code] > slope[code-1], $sformatf("code %0d has no larger slope than code %0d", code, code - 1));
    end
    trim = 3'b100;
    celsius = 27;

    // line term only
    #1us base1 = vref1;
    base2 = vref2;
    vdd = 3.6;
    #1us check(near(vref1 - base1, LINE_GAIN * (3.6 - LOW_SUPPLY)), "VREF1 is off the line term at 3.6 V");
    vdd = HIGH_SUPPLY;
    #1us check(near(vref1 - base1, LINE_GAIN * (HIGH_SUPPLY - LOW_SUPPLY)), "VREF1 is off the line term at 4.5 V");
    check(near(vref2 - base2, vref1 - base1), "VREF2 does not follow VREF1 with the supply");
    check_running("out of range at 4.5 V");

    // a dip above the stop supply keeps it running
    vdd = (START_SUPPLY + STOP_SUPPLY) / 2;
    #100us check(vref1 > 0, "a dip above the stop supply stops it");
    vdd = LOW_SUPPLY;
    #1us check_running("does not run after a dip above the stop supply");

    // a dip below the stop supply stops it, and the return restarts it
    vdd = STOP_SUPPLY - 0.05;
    #1ns check_off("a dip below the stop supply does not stop it");
    #100us vdd = LOW_SUPPLY;
    returned = $realtime;
    wait_until(returned + START_TIME * 1s - 1ns);
    check_off("runs before the start-up time after a dip");
    #2ns check_running("does not restart after a dip");

    // a dip during the start-up time counts it again from the second return
    vdd = STOP_SUPPLY - 0.05;
    #1us vdd = LOW_SUPPLY;
    #(START_TIME * 1s / 2) vdd = STOP_SUPPLY - 0.05;
    #1us vdd = LOW_SUPPLY;
    returned = $realtime;
    wait_until(returned + START_TIME * 1s - 1ns);
    check_off("a dip during the start-up time does not restart the count");
    #2ns check_running("does not restart after a dip during the start-up time");

    // a floating trim pin
    trim = 3'b1z0;
    #1us check_off("runs with a floating trim pin");
    trim = 3'b100;
    #1us check_running("does not run once the trim pin is driven again");

    // test mode, with VTEST about the null at each code and temperature
    check(TEST_THRESHOLD > 0.4 * VREF1_MIN && TEST_THRESHOLD < 0.6 * VREF1_MAX,
          $sformatf("test threshold %.4f V is not near half of VREF1", TEST_THRESHOLD));
    for (code = 0; code < 8; code = code + 1) begin
      trim = code;
      for (index = 0; index < 3; index = index + 1) begin
        celsius = 35 * index;
        vtest = 0;
        #1us application1 = vref1;
        check(vref2r == 0, "VREF2R is not 0 with VTEST at VSS");
        vtest = TEST_THRESHOLD - 1e-3;
        #1us check(vref2r == 0 && vref1 == application1, "test mode below the threshold");
        null_level = vref1 + null_offset(celsius);
        vtest = null_level;
        #1us check(vref1 == application1, "VREF1 moves with VTEST");
        check(near(vref2r, vref2), "VREF2R is not VREF2 at the null");
        if (code == 4) check(near(vref2 - vref1, test_shift(celsius)), "VREF2 does not take the test shift");
        base2 = vref2r;
        vtest = null_level + 1e-3;
        #1us check(near(vref2r - base2, test_gain(celsius) * 1e-3), "VREF2R does not rise with the fitted gain");
        vtest = null_level - 1e-3;
        #1us check(near(base2 - vref2r, test_gain(celsius) * 1e-3), "VREF2R does not fall with the fitted gain");

        // from the threshold upwards VREF2R rises and never goes below VSS
        previous = -1;
        for (sample = 0; sample <= 100; sample = sample + 1) begin
          vtest = TEST_THRESHOLD + (1.5 - TEST_THRESHOLD) * sample / 100;
          #100ns check(vref2r >= 0 && vref2r >= previous, "VREF2R falls as VTEST rises");
          previous = vref2r;
        end
      end
    end

    // VREF2 follows a code step of VREF1 with the follower's gain in either mode
    for (index = 0; index < 3; index = index + 1) begin
      celsius = 35 * index;
      for (sample = 0; sample < 2; sample = sample + 1) begin
        vtest = sample == 0 ? 0 : 1.25;
        trim = 3'b100;
        #1us base1 = vref1;
        base2 = vref2;
        for (code = 0; code < 8; code = code + 1) begin
          trim = code;
          #1us check(near(vref2 - base2, (sample == 0 ? FOLLOWER_GAIN : test_gain(celsius)) * (vref1 - base1)),
                     "VREF2 does not follow a code step with the follower's gain");
        end
      end
    end
    vtest = 0;
    trim = 3'b100;
    celsius = 27;
    #1us check(vref2r == 0 && near(vref2 - vref1, application_shift(celsius)), "the application does not return");

    // test mode held from power-up, as the tester does, and through a dip below the stop supply
    vdd = STOP_SUPPLY - 0.05;
    #1us check_off("test mode runs below the stop supply");
    vtest = 1.25;
    #100us vdd = LOW_SUPPLY;
    returned = $realtime;
    wait_until(returned + START_TIME * 1s - 1ns);
    check_off("test mode runs before the start-up time");
    #2ns check_running("test mode does not run after the start-up time");
    check(vref2r > 0, "VREF2R stays at 0 in test mode");
    vdd = STOP_SUPPLY - 0.05;
    #1ns check_off("test mode keeps running after a dip below the stop supply");
    #1us vdd = LOW_SUPPLY;
    returned = $realtime;
    wait_until(returned + START_TIME * 1s + 1ns);
    trim = 3'b1z0;
    #1us check_off("test mode runs with a floating trim pin");
    trim = 3'b100;
    vtest = 0;
    #1us check_running("does not run once the trim pin is driven again");

    if (failures == 0) $display("BENCH PASS");
    else $display("BENCH FAIL %0d of %0d checks", failures, checks);
    $finish(0);
  end

endmodule
