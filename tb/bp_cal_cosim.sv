// Single-vector wrapper of the calibration engine for ngspice d_cosim.
`timescale 1ns / 1ps

module bp_cal_cosim (
    input  logic [3:0]  digital_in,   // osc_clk, start, rst_n, ref_clk, listed from bit 3 in the deck
    output logic [20:0] digital_out   // count[8:0], cal_error, ready, kick, en, code[7:0], listed from bit 20
);

  bp_cal calibration (
      .ref_clk  (digital_in[0]),
      .rst_n    (digital_in[1]),
      .start    (digital_in[2]),
      .osc_clk  (digital_in[3]),
      .code     (digital_out[7:0]),
      .en       (digital_out[8]),
      .kick     (digital_out[9]),
      .ready    (digital_out[10]),
      .cal_error(digital_out[11])
  );

  // Trial count, held from each read so that the bench's bridges switch once a trial and not at
  // the oscillator rate.
  logic [8:0] trial_count = '0;

  always_ff @(posedge digital_in[0])
    if (calibration.state == calibration.READ) trial_count <= calibration.count;

  assign digital_out[20:12] = trial_count;

endmodule
