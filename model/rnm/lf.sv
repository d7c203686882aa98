// Loop filter model
`timescale 1ns / 1fs

module lf;

  import rnm_params::*;

  real vin;
  real vmid;
  real vctrl;

  // Step matrices for the node voltages (vin, vmid, vctrl), for the whole step and a part of it
  localparam int PARTS = 10;

  real transition [0:1][0:2][0:2];
  real input_gain [0:1][0:2];
  real step_time;

  initial begin
    vin = 0.0;
    vmid = 0.0;
    vctrl = 0.0;
  end

  task automatic prepare(input real dt);
    exponential(0, dt);
    exponential(1, dt / PARTS);
    step_time = dt;
  endtask

  // Exponential of the augmented matrix [A B; 0 0] times dt, by scaling and squaring
  task automatic exponential(input int set, input real dt);
    real m [0:3][0:3];
    real term [0:3][0:3];
    real sum [0:3][0:3];
    real product [0:3][0:3];
    real norm;
    real g1;
    real g3;
    int squarings;
    int i;
    int j;
    int k;
    int n;

    g1 = 1.0 / r1;
    g3 = 1.0 / r3;
    for (i = 0; i < 4; i++)
      for (j = 0; j < 4; j++)
        m[i][j] = 0.0;
    m[0][0] = -(g1 + g3) / c2;
    m[0][1] = g1 / c2;
    m[0][2] = g3 / c2;
    m[0][3] = 1.0 / c2;
    m[1][0] = g1 / c1;
    m[1][1] = -g1 / c1;
    m[2][0] = g3 / c3;
    m[2][2] = -g3 / c3;

    // Scale until the norm is below 0.1
    norm = 0.0;
    for (i = 0; i < 4; i++)
      for (j = 0; j < 4; j++)
        norm = norm + (m[i][j] < 0 ? -m[i][j] : m[i][j]) * dt;
    squarings = 0;
    while (norm > 0.1) begin
      norm = norm / 2.0;
      squarings++;
    end
    for (i = 0; i < 4; i++)
      for (j = 0; j < 4; j++)
        m[i][j] = m[i][j] * dt / (2.0 ** squarings);

    // Sum the Taylor series
    for (i = 0; i < 4; i++)
      for (j = 0; j < 4; j++) begin
        sum[i][j] = (i == j) ? 1.0 : 0.0;
        term[i][j] = sum[i][j];
      end
    for (n = 1; n <= 12; n++) begin
      for (i = 0; i < 4; i++)
        for (j = 0; j < 4; j++) begin
          product[i][j] = 0.0;
          for (k = 0; k < 4; k++) product[i][j] = product[i][j] + term[i][k] * m[k][j];
        end
      for (i = 0; i < 4; i++)
        for (j = 0; j < 4; j++) begin
          term[i][j] = product[i][j] / n;
          sum[i][j] = sum[i][j] + term[i][j];
        end
    end

    // Square back
    repeat (squarings) begin
      for (i = 0; i < 4; i++)
        for (j = 0; j < 4; j++) begin
          product[i][j] = 0.0;
          for (k = 0; k < 4; k++) product[i][j] = product[i][j] + sum[i][k] * sum[k][j];
        end
      for (i = 0; i < 4; i++)
        for (j = 0; j < 4; j++)
          sum[i][j] = product[i][j];
    end

    for (i = 0; i < 3; i++) begin
      for (j = 0; j < 3; j++) transition[set][i][j] = sum[i][j];
      input_gain[set][i] = sum[i][3];
    end
  endtask

  function automatic real clamp(input real voltage);
    if (voltage < PUMP_HEADROOM) return PUMP_HEADROOM;
    if (voltage > vdd - PUMP_HEADROOM) return vdd - PUMP_HEADROOM;
    return voltage;
  endfunction

  task automatic start(input real voltage);
    vin = voltage;
    vmid = voltage;
    vctrl = voltage;
  endtask

  // Hold vin and vctrl at vpre while mid charges through R1
  task automatic hold(input real vpre);
    vin = vpre;
    vctrl = vpre;
    vmid = vpre + (vmid - vpre) * $exp(-step_time / (r1 * c1));
  endtask

  // Advance the whole step (set 0) or one part of it (set 1) at a constant current
  task automatic advance(input int set, input real current);
    real next [0:2];
    for (int i = 0; i < 3; i++)
      next[i] = transition[set][i][0] * vin + transition[set][i][1] * vmid + transition[set][i][2] * vctrl
                + input_gain[set][i] * current;

    // Clamp where the pump saturates, which drops the charge it could not deliver. The
    // passive nodes behind vin are held to the same range, as the step can overshoot.
    vin = clamp(next[0]);
    vmid = clamp(next[1]);
    vctrl = clamp(next[2]);
  endtask

endmodule
