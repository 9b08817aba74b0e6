// pulse_map exhaustive check

module pulse_map_tb;

  logic [3:0] width;
  logic [4:0] centre;
  logic [4:0] start;
  logic [4:0] stop;

  int passed = 0;
  int failed = 0;

  pulse_map dut (.width(width), .centre(centre), .start(start), .stop(stop));

  // Walk back half the steps, rounded down, then forward all of them
  task automatic reference(input int w, input int c, output int first, output int last);
    first = c;
    for (int k = 0; k < w / 2; k++) first = (first == 0) ? 31 : first - 1;
    last = first;
    for (int k = 0; k < w; k++) last = (last == 31) ? 0 : last + 1;
  endtask

  initial begin
    int first;
    int last;

    for (int w = 1; w <= 16; w++) begin
      for (int c = 0; c < 32; c++) begin
        width = 4'(w - 1);
        centre = 5'(c);
        #1;
        reference(w, c, first, last);
        if (start === 5'(first) && stop === 5'(last)) begin
          passed++;
        end else begin
          failed++;
          $display("FAIL W=%0d centre=%0d: start %0d stop %0d, expected %0d %0d",
                   w, c, start, stop, first, last);
        end
      end
      $display("W=%0d done, %0d failed so far", w, failed);
    end

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
