// Band search probe
`timescale 1ns / 1fs

module band_probe;

  integer fd;
  string  path;

  initial begin
    fd = 0;
    if ($value$plusargs("probe=%s", path)) begin
      fd = $fopen(path, "w");
      if (fd == 0) $fatal(1, "band_probe: cannot write %s", path);
      $fdisplay(fd, "# time_s band state locked vctrl_v");
    end
  end

  // Sample the loop every 10 ns, which resolves each count window of the search
  always #10 if (fd != 0)
    $fdisplay(fd, "%.6e %0d %0d %0d %.6f", $realtime * 1e-9, pll_rnm_top.loop.band, pll_rnm_top.loop.state,
              pll_rnm_top.loop.locked, pll_rnm_top.loop.filter.vctrl);

endmodule
