// Real-number model of rapgmc: the five integrators of the filter, the master tuning loop and the offsets.
module rapgmc_model #(
  parameter string CHARACTERISATION = "parameters.txt",
  parameter real STEP = 100e-12
) (
  input  logic tick,          // one step of STEP seconds on each rising edge
  input  logic range_high,    // the range pin, 20 MHz when high
  input  logic enable,
  input  real  vin,           // differential input
  output real  vout,          // differential output
  output real  vtune,         // loop amplifier output, replica triode gates
  output real  vtunec,        // core triode gates, after the tuning line
  output real  lock_error     // replica output over v1 - v2, less one
);

  localparam int NODES = 5;
  localparam int CELLS = 10;
  localparam int TABLE = 64;
  localparam int INPUT = 0;   // node index of vin in the cell list

  // CHARACTERISATION
  // per side and per differential volt, as the model bench writes them
  real node_low [1:NODES];    // MIM and wiring of each node, 10 MHz range
  real node_high [1:NODES];   // the same with the bank switches open
  real v12;                   // v1 - v2 of the bias block
  real rs;                    // cycle-mean resistance of a switched-capacitor resistor
  real shunt;                 // v0 node capacitance
  real amp_gm, amp_up, amp_down, amp_offset;
  real hold, zero;            // loop amplifier's Miller capacitor and its zero resistor
  real vtune_top;
  real line_r, line_c;
  real replica_offset;
  real cell_offset [1:CELLS];
  int  points;
  real table_vt [0:TABLE-1];
  real table_gm [0:TABLE-1];
  real table_go [0:TABLE-1];
  real table_cin [0:TABLE-1];
  real table_cout [0:TABLE-1];
  real table_cff [0:TABLE-1];
  real table_crev [0:TABLE-1];
  real table_replica [0:TABLE-1];

  // TOPOLOGY
  // cell k reads node cell_in[k] with sign cell_sign[k] and drives node cell_out[k]
  int cell_in [1:CELLS] = '{INPUT, 2, 1, 2, 2, 4, 3, 4, 4, 5};
  int cell_sign [1:CELLS] = '{1, -1, 1, -1, 1, -1, 1, -1, 1, -1};
  int cell_out [1:CELLS] = '{1, 1, 2, 2, 3, 3, 4, 4, 5, 5};

  function automatic real read_value(input int fd, input string name);
    string key;
    real value;
    int count;
    count = $fscanf(fd, "%s %f\n", key, value);
    if (count != 2 || key != name)
      $fatal(1, "%s: expected %s, read '%0s'", CHARACTERISATION, name, key);
    return value;
  endfunction

  initial begin
    int fd;
    int count;
    real value;
    fd = $fopen(CHARACTERISATION, "r");
    if (fd == 0)
      $fatal(1, "no characterisation file %s", CHARACTERISATION);
    for (int k = 1; k <= NODES; k++) node_low[k] = read_value(fd, $sformatf("node_low_%0d", k));
    for (int k = 1; k <= NODES; k++) node_high[k] = read_value(fd, $sformatf("node_high_%0d", k));
    v12 = read_value(fd, "v12");
    rs = read_value(fd, "rs");
    shunt = read_value(fd, "shunt");
    amp_gm = read_value(fd, "amp_gm");
    amp_up = read_value(fd, "amp_up");
    amp_down = read_value(fd, "amp_down");
    amp_offset = read_value(fd, "amp_offset");
    hold = read_value(fd, "hold");
    zero = read_value(fd, "zero");
    vtune_top = read_value(fd, "vtune_top");
    line_r = read_value(fd, "line_r");
    line_c = read_value(fd, "line_c");
    replica_offset = read_value(fd, "replica_offset");
    for (int k = 1; k <= CELLS; k++) cell_offset[k] = read_value(fd, $sformatf("cell_offset_%0d", k));
    value = read_value(fd, "points");
    points = int'(value);
    if (points < 2 || points > TABLE)
      $fatal(1, "%s: %0d table points", CHARACTERISATION, points);
    for (int i = 0; i < points; i++) begin
      count = $fscanf(fd, "%f %f %f %f %f %f %f %f\n", table_vt[i], table_gm[i], table_go[i],
                      table_cin[i], table_cout[i], table_cff[i], table_crev[i], table_replica[i]);
      if (count != 8)
        $fatal(1, "%s: table row %0d unreadable", CHARACTERISATION, i);
      if (i > 0 && table_vt[i] <= table_vt[i-1])
        $fatal(1, "%s: table not rising in vtune at row %0d", CHARACTERISATION, i);
    end
    $fclose(fd);
  end

  // CELL AGAINST VTUNE
  // linear between table points, held at the ends
  function automatic real lookup(input real vt, input int column);
    int i;
    real share, low, high;
    if (vt <= table_vt[0]) i = 0;
    else if (vt >= table_vt[points-1]) i = points - 2;
    else begin
      i = 0;
      while (table_vt[i+1] < vt) i++;
    end
    share = (vt - table_vt[i]) / (table_vt[i+1] - table_vt[i]);
    if (share < 0) share = 0;
    if (share > 1) share = 1;
    case (column)
      0: begin low = table_gm[i]; high = table_gm[i+1]; end
      1: begin low = table_go[i]; high = table_go[i+1]; end
      2: begin low = table_cin[i]; high = table_cin[i+1]; end
      3: begin low = table_cout[i]; high = table_cout[i+1]; end
      4: begin low = table_cff[i]; high = table_cff[i+1]; end
      5: begin low = table_crev[i]; high = table_crev[i+1]; end
      default: begin low = table_replica[i]; high = table_replica[i+1]; end
    endcase
    return low + share * (high - low);
  endfunction

  // NODE EQUATIONS
  // cap dv/dt = -cond v + drive vin + feed dvin/dt + source, each cell stamped as its two-port
  real cap [1:NODES][1:NODES];
  real cond [1:NODES][1:NODES];
  real drive [1:NODES];
  real feed [1:NODES];
  real source [1:NODES];

  function automatic void build(input real vt, input logic high);
    real gm, go, cin, cout, cff, crev;
    int a, b, s;
    gm = lookup(vt, 0);
    go = lookup(vt, 1);
    cin = lookup(vt, 2);
    cout = lookup(vt, 3);
    cff = lookup(vt, 4);
    crev = lookup(vt, 5);
    for (int i = 1; i <= NODES; i++) begin
      for (int j = 1; j <= NODES; j++) begin
        cap[i][j] = 0;
        cond[i][j] = 0;
      end
      cap[i][i] = high ? node_high[i] : node_low[i];
      drive[i] = 0;
      feed[i] = 0;
      source[i] = 0;
    end
    for (int k = 1; k <= CELLS; k++) begin
      a = cell_in[k];
      b = cell_out[k];
      s = cell_sign[k];
      cap[b][b] += cout;
      cond[b][b] += go;
      source[b] += gm * cell_offset[k];
      if (a == INPUT) begin
        drive[b] += s * gm;
        feed[b] += s * cff;
      end else begin
        cap[a][a] += cin;
        cap[b][a] -= s * cff;
        cap[a][b] -= s * crev;
        cond[b][a] -= s * gm;
      end
    end
  endfunction

  // LINEAR SOLVER
  // LU factors with partial pivoting on the work arrays, for the first size rows
  real work [1:2*NODES][1:2*NODES];
  real right [1:2*NODES];
  real solution [1:2*NODES];
  int pivot [1:2*NODES];

  function automatic void factor(input int size);
    int p;
    real t;
    for (int c = 1; c <= size; c++) begin
      p = c;
      for (int i = c + 1; i <= size; i++)
        if ((work[i][c] < 0 ? -work[i][c] : work[i][c]) > (work[p][c] < 0 ? -work[p][c] : work[p][c])) p = i;
      pivot[c] = p;
      for (int j = 1; j <= size; j++) begin
        t = work[c][j]; work[c][j] = work[p][j]; work[p][j] = t;
      end
      for (int i = c + 1; i <= size; i++) begin
        work[i][c] = work[i][c] / work[c][c];
        for (int j = c + 1; j <= size; j++) work[i][j] -= work[i][c] * work[c][j];
      end
    end
  endfunction

  function automatic void substitute(input int size);
    real t;
    for (int c = 1; c <= size; c++) begin
      t = right[c]; right[c] = right[pivot[c]]; right[pivot[c]] = t;
    end
    for (int c = 1; c <= size; c++)
      for (int i = c + 1; i <= size; i++) right[i] -= work[i][c] * right[c];
    for (int i = size; i >= 1; i--) begin
      t = right[i];
      for (int j = i + 1; j <= size; j++) t -= work[i][j] * solution[j];
      solution[i] = t / work[i][i];
    end
  endfunction

  // FILTER STATE
  real v [1:NODES];
  real vin_last;

  // trapezoidal rule: (cap + h/2 cond) v' = (cap - h/2 cond) v + h/2 drive (u + u') + feed (u' - u) + h source;
  // the left side is factored again only when vtunec has moved by 1 uV or the range has changed,
  // which moves Gm by a few parts per million
  real explicit [1:NODES][1:NODES];
  real built_vt = -1;
  logic built_high = 0;
  logic built = 0;

  task automatic filter_step(input real u);
    if (!built || built_high != range_high || vtunec - built_vt > 1e-6 || built_vt - vtunec > 1e-6) begin
      build(vtunec, range_high);
      for (int i = 1; i <= NODES; i++)
        for (int j = 1; j <= NODES; j++) begin
          work[i][j] = cap[i][j] + STEP / 2 * cond[i][j];
          explicit[i][j] = cap[i][j] - STEP / 2 * cond[i][j];
        end
      factor(NODES);
      built = 1;
      built_vt = vtunec;
      built_high = range_high;
    end
    for (int i = 1; i <= NODES; i++) begin
      right[i] = STEP / 2 * drive[i] * (u + vin_last) + feed[i] * (u - vin_last) + STEP * source[i];
      for (int j = 1; j <= NODES; j++) right[i] += explicit[i][j] * v[j];
    end
    substitute(NODES);
    for (int i = 1; i <= NODES; i++) v[i] = solution[i];
    vin_last = u;
  endtask

  // TUNING LOOP
  // replica current into the cycle-mean resistors and their shunt capacitance; the loop amplifier
  // integrates v1 - v2 - v0 on its Miller capacitor, limited by its up and down currents
  real v0;                    // v0p - v0n
  real integral;              // vtune less the zero resistor's drop
  real amp_current;

  function automatic real replica_current(input real vt, input real v0_now);
    return lookup(vt, 6) * (v12 + replica_offset) - 2 * lookup(vt, 1) * (v0_now - v12);
  endfunction

  function automatic real amplifier_current(input real v0_now);
    real current;
    current = amp_gm * (v12 - v0_now + amp_offset);
    if (current > amp_up) current = amp_up;
    if (current < -amp_down) current = -amp_down;
    return current;
  endfunction

  task automatic loop_step();
    real current, a, amp_new;
    current = replica_current(vtune, v0);
    a = STEP / (2 * shunt * rs);
    v0 = ((1 - a) * v0 + STEP / shunt * current) / (1 + a);
    amp_new = amplifier_current(v0);
    integral += STEP / 2 * (amp_current + amp_new) / hold;
    amp_current = amp_new;
    vtune = integral + zero * amp_current;
    if (vtune > vtune_top) begin
      vtune = vtune_top;
      integral = vtune_top - zero * amp_current;
    end
    if (vtune < 0) begin
      vtune = 0;
      integral = -zero * amp_current;
    end
    a = STEP / (2 * line_r * line_c);
    vtunec = ((1 - a) * vtunec + 2 * a * vtune) / (1 + a);
  endtask

  initial begin
    for (int i = 1; i <= NODES; i++) v[i] = 0;
    vin_last = 0;
    v0 = 0;
    integral = 0;
    amp_current = 0;
    vtune = 0;
    vtunec = 0;
    vout = 0;
    lock_error = -1;
  end

  // STEP
  // enable low clears the hold node, as the loop amplifier's clear switch does
  always @(posedge tick) begin
    if (!enable) begin
      integral = 0;
      amp_current = 0;
      vtune = 0;
      v0 = 0;
    end else
      loop_step();
    if (!enable) vtunec = vtunec / (1 + STEP / (line_r * line_c));
    filter_step(vin);
    vout = v[NODES];
    lock_error = v0 / v12 - 1;
  end

  // PREDICTIONS
  // what the parameters give without stepping: the lock, the response and the output offset

  // vtune at which the replica current into rs meets v1 - v2 plus the amplifier's offset
  function automatic real lock_point();
    real low, high, middle;
    low = table_vt[0];
    high = vtune_top;
    for (int n = 0; n < 60; n++) begin
      middle = (low + high) / 2;
      if (replica_current(middle, v12 + amp_offset) * rs < v12 + amp_offset) low = middle;
      else high = middle;
    end
    return (low + high) / 2;
  endfunction

  // output over input at frequency f, with the loop at vt: (j w cap + cond) v = (drive + j w feed) vin,
  // solved as the real system [cond, -w cap; w cap, cond]
  task automatic response(input real f, input real vt, input logic high,
                          output real real_part, output real imag_part);
    real w;
    build(vt, high);
    w = 2 * 3.14159265358979 * f;
    for (int i = 1; i <= NODES; i++) begin
      for (int j = 1; j <= NODES; j++) begin
        work[i][j] = cond[i][j];
        work[i][j+NODES] = -w * cap[i][j];
        work[i+NODES][j] = w * cap[i][j];
        work[i+NODES][j+NODES] = cond[i][j];
      end
      right[i] = drive[i];
      right[i+NODES] = w * feed[i];
    end
    factor(2 * NODES);
    substitute(2 * NODES);
    built = 0;
    real_part = solution[NODES];
    imag_part = solution[2*NODES];
  endtask

  // output with vin at zero, from the cells' offsets alone: cond v = source
  function automatic real output_offset(input real vt);
    build(vt, 1'b0);
    for (int i = 1; i <= NODES; i++) begin
      right[i] = source[i];
      for (int j = 1; j <= NODES; j++) work[i][j] = cond[i][j];
    end
    factor(NODES);
    substitute(NODES);
    built = 0;
    return solution[NODES];
  endfunction

endmodule
