// Loop filter model
`timescale 1ns / 1fs

module lf;

  import rnm_params::*;

  real vin;
  real vmid;
  real vctrl;

  // Step matrices for the node voltages (vin, vmid, vctrl)
  real transition [0:2][0:2];
  real input_gain [0:2];
  real step_time;

  initial begin
    vin = 0.0;
    vmid = 0.0;
    vctrl = 0.0;
  end

  // Exponential of the augmented matrix [A B; 0 0] times dt, by scaling and squaring
  task automatic prepare(input real dt);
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
      for (j = 0; j < 3; j++) transition[i][j] = sum[i][j];
      input_gain[i] = sum[i][3];
    end
    step_time = dt;
  endtask

  task automatic start(input real voltage);
    vin = voltage;
    vmid = voltage;
    vctrl = voltage;
  endtask

  // Advance one step with the pump's charge spread evenly over it
  task automatic step(input real charge, input logic preset, input real vpre);
    real current;
    real next [0:2];
    if (preset) begin
      vin = vpre;
      vctrl = vpre;
      vmid = vpre + (vmid - vpre) * $exp(-step_time / (r1 * c1));
    end else begin
      current = charge / step_time;
      next[0] = transition[0][0] * vin + transition[0][1] * vmid + transition[0][2] * vctrl + input_gain[0] * current;
      next[1] = transition[1][0] * vin + transition[1][1] * vmid + transition[1][2] * vctrl + input_gain[1] * current;
      next[2] = transition[2][0] * vin + transition[2][1] * vmid + transition[2][2] * vctrl + input_gain[2] * current;
      vin = next[0] < 0.0 ? 0.0 : next[0] > vdd ? vdd : next[0];
      vmid = next[1];
      vctrl = next[2] < 0.0 ? 0.0 : next[2] > vdd ? vdd : next[2];
    end
  endtask

endmodule
