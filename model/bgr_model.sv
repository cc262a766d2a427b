`timescale 1ns / 1ps

module bgr_model (
    input real VDD,
    input real CELSIUS,
    input logic TRIM2,
    input logic TRIM1,
    input logic TRIM0,
    input real VTEST,
    output real VREF1,
    output real VREF2,
    output real VREF2R
);

`include `BGR_PARAMS

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real ZERO_CELSIUS = 273.15;

  logic running = 0;
  logic testing;
  integer code;
  real offset, thermal_voltage, veb, ideality, ideality_voltage, ratio, default_ratio, gain_error, trim_error, line;
  real vref1, default_vref1, follower, shift, null_offset, vref2, vref2r;

  // supply supervisor with hysteresis
  // below about 2 V the transistors' VREF1 falls with the supply; the model leaves that out and holds
  // VREF1 down to the stop supply, as the supply range starts at 2.8 V
  always begin : supervisor
    running = 0;
    wait (VDD >= START_SUPPLY);
    fork
      #(START_TIME * 1s) running = 1;
      wait (VDD < STOP_SUPPLY);
    join_any
    disable fork;
    wait (VDD < STOP_SUPPLY);
  end

  // reference
  always @* begin
    code = {TRIM2, TRIM1, TRIM0};
    offset = CELSIUS - REFERENCE_CELSIUS;
    thermal_voltage = BOLTZMANN * (CELSIUS + ZERO_CELSIUS) / CHARGE;

    veb = VEB_AT_REFERENCE + VEB_SLOPE * offset + VEB_CURVATURE * offset ** 2;

    ideality = IDEALITY_AT_REFERENCE + IDEALITY_SLOPE * offset + IDEALITY_CURVATURE * offset ** 2;
    ideality_voltage = 4 * ideality * thermal_voltage;
    ratio = SECOND_RATIO * (DIODE_UNITS + TRIM_UNIT * code) / SINK_UNITS;
    default_ratio = SECOND_RATIO * (DIODE_UNITS + TRIM_UNIT * DEFAULT_CODE) / SINK_UNITS;
    gain_error = GAIN_ERROR_AT_REFERENCE + GAIN_ERROR_SLOPE * offset;
    trim_error = GAIN_ERROR_TRIM * $ln(ratio / default_ratio);
    line = LINE_GAIN * (VDD - CORNER_SUPPLY);
    vref1 = veb + ideality_voltage * $ln(ratio) * (1 + gain_error + trim_error) + line;
    default_vref1 = veb + ideality_voltage * $ln(default_ratio) * (1 + gain_error) + line;

    // test mode
    // the test sinks' current through the followers lowers VREF2
    testing = VTEST >= TEST_THRESHOLD;
    if (testing) begin
      follower = TEST_GAIN_AT_REFERENCE + TEST_GAIN_SLOPE * offset;
      shift = TEST_SHIFT_AT_REFERENCE + TEST_SHIFT_SLOPE * offset + TEST_SHIFT_CURVATURE * offset ** 2;
    end else begin
      follower = FOLLOWER_GAIN;
      shift = SHIFT_AT_REFERENCE + SHIFT_SLOPE * offset + SHIFT_CURVATURE * offset ** 2;
    end
    vref2 = vref1 + shift + (follower - 1) * (vref1 - default_vref1);
    null_offset = NULL_OFFSET_AT_REFERENCE + NULL_OFFSET_SLOPE * offset;
    vref2r = testing ? vref2 + follower * (VTEST - vref1 - null_offset) : 0;

    // a floating trim pin leaves the code undefined, so the outputs stay at 0
    // the replica cannot pull VREF2R below VSS
    if (running && ^{TRIM2, TRIM1, TRIM0} !== 1'bx) begin
      VREF1 = vref1;
      VREF2 = vref2;
      VREF2R = vref2r > 0 ? vref2r : 0;
    end else begin
      VREF1 = 0;
      VREF2 = 0;
      VREF2R = 0;
    end
  end

endmodule
