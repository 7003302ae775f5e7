// Tabulates the model's period over every frequency and tap code at each point of a list.
`timescale 1ns / 1ps

module festrimclock_model_table;

  logic       run = 1'b0;
  logic [6:0] freq_code = '0;
  logic [4:0] tap_code = '0;
  logic       clock_raw;

  festrimclock_model model (.run, .freq_code, .tap_code, .clock_raw);

  // Lines of "temperature supply" in, lines of "temperature supply code tap period" out.
  initial begin
    string points_path, table_path;
    int points, table_file, rows;
    real temperature, supply;

    if (!$value$plusargs("points=%s", points_path) || !$value$plusargs("table=%s", table_path))
      $fatal(1, "festrimclock_model_table: +points=FILE and +table=FILE are needed");
    points = $fopen(points_path, "r");
    table_file = $fopen(table_path, "w");
    if (points == 0 || table_file == 0) $fatal(1, "festrimclock_model_table: cannot open %s or %s", points_path, table_path);

    // after the model has read its parameters
    #1;
    rows = 0;
    while ($fscanf(points, "%f %f\n", temperature, supply) == 2) begin
      for (int code = 0; code < 128; code++)
        for (int tap = 0; tap < 32; tap++)
          $fdisplay(table_file, "%.6g %.6g %0d %0d %.9e", temperature, supply, code, tap,
                    model.period_ns(code, tap, temperature, supply));
      rows++;
    end
    if (rows == 0) $fatal(1, "festrimclock_model_table: no points in %s", points_path);
    $fclose(table_file);
    $display("points = %0d", rows);
    $finish;
  end

endmodule
