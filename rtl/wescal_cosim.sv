// Wescal controller packed into one input and one output vector for ngspice d_cosim.

// The port strong is a keyword from IEEE 1800-2009 on, so this file keeps the 2005 keyword set.
`begin_keywords "1800-2005"

module wescal_cosim (
  input  logic [2:0]  inputs,   // clk rst_n comp
  output logic [31:0] outputs   // sample track enable strong dacp trim data data_valid cal_done
);

  // The d_cosim shim takes the first node of each list as the vector's MSB, and it
  // handles at most 32 bits a vector, which this output list fills.
  logic       sample, track, enable, strong, data_valid, cal_done;
  logic [9:0] dacp, data;
  logic [5:0] trim;

  wescal_controller controller (
    .clk        (inputs[2]),
    .rst_n      (inputs[1]),
    .comp       (inputs[0]),
    .sample     (sample),
    .track      (track),
    .enable     (enable),
    .strong     (strong),
    .dacp       (dacp),
    .trim       (trim),
    .data       (data),
    .data_valid (data_valid),
    .cal_done   (cal_done)
  );

  assign outputs = {sample, track, enable, strong, dacp, trim, data, data_valid, cal_done};

endmodule

`end_keywords
