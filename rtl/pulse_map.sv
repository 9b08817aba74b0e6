// Pulse edge select map

module pulse_map (
  input  logic [3:0] width,
  input  logic [4:0] centre,
  output logic [4:0] start,
  output logic [4:0] stop
);

  // Split W = width + 1 into the early and late half
  logic [4:0] steps;
  logic [4:0] early;
  logic [4:0] late;

  assign steps = {1'b0, width} + 5'd1;
  assign early = steps >> 1;
  assign late  = steps - early;

  // Place both edges around the centre, modulo 32
  assign start = centre - early;
  assign stop  = centre + late;

endmodule
