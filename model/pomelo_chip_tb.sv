// Pomelo model on a chip's PTAT reference
`include "model/pomelo_measure.svh"
`include "model/pomelo_tester.svh"

`timescale 1ns / 1ps

module pomelo_chip_tb;

  import pomelo_measure::*;

  localparam real AGREEMENT = 0.03;
  localparam int MAX_POINTS = 16;

  real inp, inn, outp, outn, iref, temperature, vdd;
  logic [4:0] code;
  logic pd;

  pomelo_lpf #(.PARAMS_PLUSARG("model_params")) filter (
    .inp(inp), .inn(inn), .outp(outp), .outn(outn), .code(code), .pd(pd), .iref(iref),
    .temperature(temperature), .vdd(vdd)
  );
  pomelo_tester tester (
    .inp(inp), .inn(inn), .outp(outp), .outn(outn), .code(code), .pd(pd)
  );

  `include "model/pomelo_check.svh"

  // The chip's reference follows the die temperature on the PTAT law
  always @(temperature) iref = filter.ptat_current(temperature);

  // Transistor figures typed into the parameter file's comments
  string point_name[MAX_POINTS];
  int point_code[MAX_POINTS];
  real point_temperature[MAX_POINTS];
  real point_vdd[MAX_POINTS];
  real point_mhz[MAX_POINTS];
  int points = 0;

  // Read each "# transistors: name code temperature vdd bandwidth" line
  task automatic read_points(input string path);
    int fd;
    int found;
    string line;
    string name;
    int at_code;
    real temperature_c;
    real vdd_v;
    real bandwidth_mhz;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "chip bench: cannot open %s", path);
    while ($fgets(line, fd) != 0) begin
      found = $sscanf(line, "# transistors: %s %d %f %f %f", name, at_code, temperature_c, vdd_v,
                      bandwidth_mhz);
      if (found != 5) continue;
      if (points == MAX_POINTS) $fatal(1, "chip bench: more than %0d points in %s", MAX_POINTS, path);
      point_name[points] = name;
      point_code[points] = at_code;
      point_temperature[points] = temperature_c;
      point_vdd[points] = vdd_v;
      point_mhz[points] = bandwidth_mhz;
      points++;
    end
    $fclose(fd);
  endtask

  initial begin
    real bandwidth_mhz;
    real error;

    // Let the model read its file first, then change inputs only on the
    // tester's ticks, between two model steps, so that the reference
    // follows the temperature before the model's next step reads it
    #1;
    @(tester.tick);
    read_points(filter.parameter_file);
    $display("chip bench on %s, corner %s, %0d transistor points", filter.parameter_file, filter.corner, points);
    temperature = filter.fit_temperature_c[1];
    vdd = filter.fit_vdd_v[1];
    tester.power_up(4.0 * filter.wake_ns);

    // Hold each point's code at its temperature and supply
    for (int i = 0; i < points; i++) begin
      temperature = point_temperature[i];
      vdd = point_vdd[i];
      tester.set_code(5'(point_code[i]));
      tester.wait_ns(1.0);
      tester.find_bandwidth(100.0, 600.0, bandwidth_mhz);
      error = (bandwidth_mhz - point_mhz[i]) / point_mhz[i];
      check($sformatf("%s, code %0d at %g C and %g V, reference %0.2f uA, within 3 %% of the transistors",
                      point_name[i], point_code[i], point_temperature[i], point_vdd[i], iref * 1.0e6),
            is_finite(bandwidth_mhz) && error < AGREEMENT && -error < AGREEMENT,
            $sformatf("model %0.3f MHz, transistors %0.3f MHz, %0.2f %%", bandwidth_mhz, point_mhz[i],
                      100.0 * error));
    end
    check("the file holds transistor points", points > 0, $sformatf("%0d points", points));

    $display("chip bench: %0d checks passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "chip bench: %0d checks failed", failed);
    $finish;
  end

endmodule
