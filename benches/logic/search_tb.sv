// ----------------------------------------------------------------------
// search_tb.sv   Band search and pump table on given count tables
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module search_tb;

  import pentaband_pkg::*;

  logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0, count_valid = 1'b0, done;
  logic [2:0] start_band = 3'd0, band;
  logic [7:0] count = 8'd0;
  int         table_file, start_value, counts[5], visits, status, index;
  string      path;

  pentaband_search search (.clk, .rst_n, .start, .start_band, .count_valid, .count, .band, .done);

  always #5 clk = ~clk;

  initial begin
    for (int b = 0; b < BANDS; b++)
      $display("pump %0d %0d", b, pump_code(3'(b)));

    if (!$value$plusargs("tables=%s", path)) begin
      $display("search_tb: no +tables");
      $finish;
    end
    table_file = $fopen(path, "r");
    if (table_file == 0) begin
      $display("search_tb: cannot open %s", path);
      $finish;
    end

    @(posedge clk) rst_n <= 1'b1;
    index = 0;
    while (!$feof(table_file)) begin
      status = $fscanf(table_file, "%d %d %d %d %d %d\n", start_value, counts[0], counts[1], counts[2], counts[3],
                       counts[4]);
      if (status != 6)
        break;

      // Inputs change and outputs are read 1 ns after each edge.
      @(posedge clk) #1;
      start = 1'b1;
      start_band = 3'(start_value);
      @(posedge clk) #1;
      start = 1'b0;

      // one count for each band that the search asks for
      visits = 0;
      while (!done && visits < 10) begin
        count_valid = 1'b1;
        count = 8'(counts[band]);
        visits++;
        @(posedge clk) #1;
        count_valid = 1'b0;
      end
      $display("result %0d %0d %0d", index, band, visits);
      index++;
    end
    $fclose(table_file);
    $display("tables %0d", index);
    $finish;
  end

endmodule
