`timescale 1ns / 1ps

module bgr_model (
    input real VDD,
    input real CELSIUS,
    input logic TRIM2,
    input logic TRIM1,
    input logic TRIM0,
    output real VREF1,
    output real VREF2
);

`include `BGR_PARAMS

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real ZERO_CELSIUS = 273.15;

  logic running = 0;
  integer code;
  real offset, thermal_voltage, veb, ideality, ratio, default_ratio, vptat, gain_error, line, vref1, shift;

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
    ratio = SECOND_RATIO * (DIODE_UNITS + TRIM_UNIT * code) / SINK_UNITS;
    default_ratio = SECOND_RATIO * (DIODE_UNITS + TRIM_UNIT * DEFAULT_CODE) / SINK_UNITS;
    vptat = ideality * thermal_voltage * $ln(ratio);

    gain_error = GAIN_ERROR_AT_REFERENCE + GAIN_ERROR_SLOPE * offset + GAIN_ERROR_TRIM * $ln(ratio / default_ratio);
    line = LINE_GAIN * (VDD - CORNER_SUPPLY);
    vref1 = veb + 4 * vptat * (1 + gain_error) + line;

    shift = SHIFT_AT_REFERENCE + SHIFT_SLOPE * offset + SHIFT_CURVATURE * offset ** 2;

    // a floating trim pin leaves the code undefined, so the outputs stay at 0
    if (running && ^{TRIM2, TRIM1, TRIM0} !== 1'bx) begin
      VREF1 = vref1;
      VREF2 = vref1 + shift;
    end else begin
      VREF1 = 0;
      VREF2 = 0;
    end
  end

endmodule
