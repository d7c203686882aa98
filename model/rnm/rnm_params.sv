// Loop model parameters

package rnm_params;

  localparam int MAX_POINTS = 64;
  localparam int BANDS      = 16;
  localparam int SCALARS    = 19;
  localparam int LINE_CHARS = 4096;

  // The pump leaves saturation within this margin of either rail, so vin is held inside it
  localparam real PUMP_HEADROOM = 0.15;

  // Restart latency that a file without one gets: the largest first-edge offset of the
  // transistor divider's restart runs at tt, slow and fast (-1.4 to 1.5 ns)
  localparam real RESTART_LATENCY = 1.5e-9;

  real fref;
  real vdd;
  real icp_unit;
  real icp_mismatch;
  real icp_leak;
  real overlap;
  real r1;
  real c1;
  real c2;
  real r3;
  real c3;
  real vpre_mid;
  real vpre_low;
  real vpre_high;
  real push;
  real div_delay;
  real lockdet_delay;
  real restart_latency = RESTART_LATENCY;

  int  curve_points;
  real curve_v [0:MAX_POINTS-1];
  real curve_f [0:BANDS-1][0:MAX_POINTS-1];

  // Names that a parameter file must give, in the order of the seen flags
  function automatic string scalar_name(input int index);
    string name;
    case (index)
      0: name = "fref";
      1: name = "vdd";
      2: name = "icp_unit";
      3: name = "icp_mismatch";
      4: name = "icp_leak";
      5: name = "overlap";
      6: name = "r1";
      7: name = "c1";
      8: name = "c2";
      9: name = "r3";
      10: name = "c3";
      11: name = "vpre_mid";
      12: name = "vpre_low";
      13: name = "vpre_high";
      14: name = "push";
      15: name = "div_delay";
      16: name = "lockdet_delay";
      17: name = "curve_points";
      18: name = "curve_v";
      default: name = "";
    endcase
    return name;
  endfunction

  function automatic bit is_space(input byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  // Accept a plain decimal or exponent number and nothing else
  function automatic bit is_number(input string text);
    int digits;
    int i;
    byte c;
    digits = 0;
    i = 0;
    if (text.len() == 0) return 0;
    if (text[0] == "+" || text[0] == "-") i = 1;
    for (; i < text.len(); i++) begin
      c = text[i];
      if (c >= "0" && c <= "9") digits++;
      else if (c == "." || c == "e" || c == "E") ;
      else if ((c == "+" || c == "-") && (text[i - 1] == "e" || text[i - 1] == "E")) ;
      else return 0;
    end
    return digits > 0;
  endfunction

  task automatic fail(input string file, input int line_number, input string message);
    $display("rnm_params: %s line %0d: %s", file, line_number, message);
    $fatal(1, "bad parameter file");
  endtask

  task automatic set_scalar(input string name, input real value, output bit known);
    known = 1;
    if (name == "fref")          fref = value;
    else if (name == "vdd")           vdd = value;
    else if (name == "icp_unit")      icp_unit = value;
    else if (name == "icp_mismatch")  icp_mismatch = value;
    else if (name == "icp_leak")      icp_leak = value;
    else if (name == "overlap")       overlap = value;
    else if (name == "r1")            r1 = value;
    else if (name == "c1")            c1 = value;
    else if (name == "c2")            c2 = value;
    else if (name == "r3")            r3 = value;
    else if (name == "c3")            c3 = value;
    else if (name == "vpre_mid")      vpre_mid = value;
    else if (name == "vpre_low")      vpre_low = value;
    else if (name == "vpre_high")     vpre_high = value;
    else if (name == "push")          push = value;
    else if (name == "div_delay")     div_delay = value;
    else if (name == "lockdet_delay") lockdet_delay = value;
    else if (name == "restart_latency") restart_latency = value;
    else known = 0;
  endtask

  // Read a parameter file, shifting every curve by shift_hz
  task automatic load(input string file, input real shift_hz);
    int    fd;
    int    line_number;
    reg [8*LINE_CHARS-1:0] buffer;
    string line;
    string name;
    string word;
    int    first [0:MAX_POINTS+1];
    int    last [0:MAX_POINTS+1];
    real   values [0:MAX_POINTS];
    int    count;
    int    start;
    int    band;
    int    i;
    bit    known;
    bit    seen [0:SCALARS-1];
    bit    band_seen [0:BANDS-1];
    bit    latency_seen;

    for (i = 0; i < SCALARS; i++) seen[i] = 0;
    latency_seen = 0;
    restart_latency = RESTART_LATENCY;
    for (i = 0; i < BANDS; i++) band_seen[i] = 0;
    curve_points = 0;

    fd = $fopen(file, "r");
    if (fd == 0) fail(file, 0, "cannot open the file");
    line_number = 0;

    while ($fgets(buffer, fd)) begin
      line_number++;
      line = string'(buffer);
      if (line.len() >= LINE_CHARS - 1) fail(file, line_number, "line too long");

      // Split the line into words
      count = 0;
      start = -1;
      for (i = 0; i <= line.len(); i++) begin
        if (i == line.len() || is_space(line[i])) begin
          if (start >= 0) begin
            if (count > MAX_POINTS + 1) fail(file, line_number, "too many values");
            first[count] = start;
            last[count]  = i - 1;
            count++;
            start = -1;
          end
        end else if (start < 0) begin
          start = i;
        end
      end

      // Skip blank and comment lines
      if (count > 0 && line[first[0]] != "#") begin
        // Convert the values
        name = line.substr(first[0], last[0]);
        for (i = 1; i < count; i++) begin
          word = line.substr(first[i], last[i]);
          if (!is_number(word)) fail(file, line_number, {"not a number: ", word});
          values[i - 1] = word.atoreal();
        end

        // Store the curve header and curves
        if (name == "curve_points") begin
          if (count != 2) fail(file, line_number, "curve_points takes one value");
          curve_points = $rtoi(values[0]);
          if (curve_points < 2 || curve_points > MAX_POINTS || values[0] != curve_points)
            fail(file, line_number, "curve_points must be a whole number from 2 to 64");
          seen[17] = 1;
        end else if (name == "curve_v") begin
          if (curve_points == 0) fail(file, line_number, "curve_v before curve_points");
          if (count != curve_points + 1) fail(file, line_number, "curve_v needs curve_points values");
          for (i = 0; i < curve_points; i++) begin
            curve_v[i] = values[i];
            if (i > 0 && curve_v[i] <= curve_v[i - 1]) fail(file, line_number, "curve_v must rise");
          end
          seen[18] = 1;
        end else if (name == "curve") begin
          if (curve_points == 0) fail(file, line_number, "curve before curve_points");
          if (count != curve_points + 2) fail(file, line_number, "curve needs a band and curve_points values");
          band = $rtoi(values[0]);
          if (band < 0 || band >= BANDS || values[0] != band) fail(file, line_number, "band must be 0 to 15");
          if (band_seen[band]) fail(file, line_number, "band given twice");
          band_seen[band] = 1;
          for (i = 0; i < curve_points; i++)
            curve_f[band][i] = values[i + 1] + shift_hz;
        end else begin
          if (count != 2) fail(file, line_number, {"expected a name and one value: ", name});
          set_scalar(name, values[0], known);
          if (!known) fail(file, line_number, {"unknown name: ", name});
          if (name == "restart_latency") begin
            if (latency_seen) fail(file, line_number, {"name given twice: ", name});
            latency_seen = 1;
          end
          for (i = 0; i < SCALARS; i++)
            if (scalar_name(i) == name) begin
              if (seen[i]) fail(file, line_number, {"name given twice: ", name});
              seen[i] = 1;
            end
        end
      end
    end
    $fclose(fd);

    // Check that nothing is missing
    for (i = 0; i < SCALARS; i++)
      if (!seen[i]) fail(file, line_number, {"missing: ", scalar_name(i)});
    for (i = 0; i < BANDS; i++)
      if (!band_seen[i]) fail(file, line_number, $sformatf("missing: curve %0d", i));
    if (fref <= 0 || vdd <= 0 || r1 <= 0 || c1 <= 0 || c2 <= 0 || r3 <= 0 || c3 <= 0 || overlap <= 0)
      fail(file, line_number, "fref, vdd, r1, c1, c2, r3, c3 and overlap must be positive");
  endtask

  // Oscillator frequency of one band, held flat outside the curve
  function automatic real curve_frequency(input int band, input real vctrl);
    int i;
    if (vctrl <= curve_v[0]) return curve_f[band][0];
    for (i = 1; i < curve_points; i++)
      if (vctrl <= curve_v[i])
        return curve_f[band][i - 1] + (curve_f[band][i] - curve_f[band][i - 1])
               * (vctrl - curve_v[i - 1]) / (curve_v[i] - curve_v[i - 1]);
    return curve_f[band][curve_points - 1];
  endfunction

endpackage
