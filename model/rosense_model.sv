// Real-number model of the rosense modulator, one step a clock, writing its bitstream to a file.
module rosense_model;

  localparam int FLICKER_POLES = 18;
  localparam real PI = 3.141592653589793;

  // PARAMETERS FROM THE BLOCK RUNS
  real fs;                    // clock, Hz
  real a1;                    // Cs / Ci1
  real full_scale;            // 2 vref Cr1 / Cs, V
  real top_over_integrating;  // switched top-plate capacitance over Ci1
  real referral;              // switched top-plate capacitance over Cs
  real a2;                    // C2s / Ci2
  real b2;                    // 2 vref C2r / Ci2, V
  real settle1;               // ota1's unsettled fraction at the end of phase 1
  real settle2;               // and at the end of phase 2
  real leak;                  // v1's change a clock for each volt of v1, beyond ota1's finite gain
  real offset;                // ota1's input offset, V
  real ktc_sigma;             // kT/C noise a sample at the modulator input, V
  real white_sigma;           // ota1's sampled white noise a sample at its input, V
  real flicker;               // ota1's 1/f coefficient at its input, V^2
  real flicker_low;           // lowest and highest pole of the 1/f sequence, Hz
  real flicker_high;
  real comparator_offset;     // V, at v2
  real table_start;           // first output of the gain table, V
  real table_step;            // output step of the gain table, V
  real hold_table[0:4095];         // input that holds each output, offset removed, V
  int  table_points;

  // STIMULUS
  real dc, amplitude, frequency, tone_amplitude, tone_frequency;
  int  clocks, seed;
  string parameter_file, bits_file;

  // STATE
  real v1, v2, y;
  real flicker_state[0:FLICKER_POLES-1];
  real flicker_pole[0:FLICKER_POLES-1];
  real flicker_drive[0:FLICKER_POLES-1];
  localparam int KTC = 0, WHITE = 1, FLICKER = 2;
  integer seed_ktc, seed_white, seed_flicker;   // one random sequence a noise source

  // uniform in (0, 1] from one source's seeded $random
  function automatic real uniform(input int source);
    int value;
    case (source)
      KTC:     value = $random(seed_ktc);
      WHITE:   value = $random(seed_white);
      default: value = $random(seed_flicker);
    endcase
    uniform = (real'(value & 32'h7fffffff) + 1.0) / 2147483648.0;
  endfunction

  // Box-Muller
  function automatic real gauss(input int source);
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform(source)));
    angle  = 2.0 * PI * uniform(source);
    gauss = radius * $cos(angle);
  endfunction

  // input difference at ota1 that holds output v, offset removed
  function automatic real hold_input(real v);
    real position, fraction;
    int  index;
    position = (v - table_start) / table_step;
    if (position < 0.0) position = 0.0;
    if (position > table_points - 1.000001) position = table_points - 1.000001;
    index = $rtoi(position);
    fraction = position - index;
    hold_input = hold_table[index] + fraction * (hold_table[index + 1] - hold_table[index]);
  endfunction

  // PARAMETER FILE
  // A line that starts with # is a comment.
  task automatic read_parameters;
    int fd, found;
    string line;
    reg [8*40:1] name;
    real value;
    fd = $fopen(parameter_file, "r");
    if (fd == 0) $fatal(1, "cannot open %s", parameter_file);
    table_points = 0;
    while ($fgets(line, fd)) begin
      if (line[0] == "#") continue;
      found = $sscanf(line, "%s %f", name, value);
      if (found != 2) $fatal(1, "%s: unreadable line", parameter_file);
      case (name)
        "fs":                   fs = value;
        "a1":                   a1 = value;
        "full_scale":           full_scale = value;
        "top_over_integrating": top_over_integrating = value;
        "referral":             referral = value;
        "a2":                   a2 = value;
        "b2":                   b2 = value;
        "settle1":              settle1 = value;
        "settle2":              settle2 = value;
        "leak":                 leak = value;
        "offset":               offset = value;
        "ktc_sigma":            ktc_sigma = value;
        "white_sigma":          white_sigma = value;
        "flicker":              flicker = value;
        "flicker_low":          flicker_low = value;
        "flicker_high":         flicker_high = value;
        "comparator_offset":    comparator_offset = value;
        "table_start":          table_start = value;
        "table_step":           table_step = value;
        "table":                begin
          if (table_points > 4095) $fatal(1, "gain table longer than 4096 points");
          hold_table[table_points] = value;
          table_points++;
        end
        default: $fatal(1, "%s: unknown parameter %0s", parameter_file, name);
      endcase
    end
    $fclose(fd);
    if (table_points < 3) $fatal(1, "gain table has %0d points", table_points);
  endtask

  // 1/F SEQUENCE
  // A bank of first-order sections with poles spaced evenly in log frequency sums
  // to a 1/f spectrum. With a pole ratio r each section carries K ln(r) of variance.
  task automatic start_flicker;
    real ratio, pole;
    ratio = $pow(flicker_high / flicker_low, 1.0 / (FLICKER_POLES - 1));
    for (int k = 0; k < FLICKER_POLES; k++) begin
      pole = flicker_low * $pow(ratio, k);
      flicker_pole[k]  = $exp(-2.0 * PI * pole / fs);
      flicker_drive[k] = $sqrt(flicker * $ln(ratio) * (1.0 - flicker_pole[k] ** 2));
      flicker_state[k] = $sqrt(flicker * $ln(ratio)) * gauss(FLICKER);
    end
  endtask

  function automatic real next_flicker;
    real total;
    total = 0.0;
    for (int k = 0; k < FLICKER_POLES; k++) begin
      flicker_state[k] = flicker_pole[k] * flicker_state[k] + flicker_drive[k] * gauss(FLICKER);
      total += flicker_state[k];
    end
    next_flicker = total;
  endfunction

  // CLOCK LOOP
  initial begin
    int fd;
    real time_s, vin, ota1_input, drive, target, v1_next, v1_sampled, v2_next;

    if (!$value$plusargs("parameters=%s", parameter_file)) $fatal(1, "no +parameters=");
    if (!$value$plusargs("bits=%s", bits_file)) $fatal(1, "no +bits=");
    if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "no +clocks=");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed=");
    if (!$value$plusargs("dc=%f", dc)) dc = 0.0;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("frequency=%f", frequency)) frequency = 0.0;
    if (!$value$plusargs("tone_amplitude=%f", tone_amplitude)) tone_amplitude = 0.0;
    if (!$value$plusargs("tone_frequency=%f", tone_frequency)) tone_frequency = 0.0;

    read_parameters();
    seed_ktc = seed;
    seed_white = seed + 1000003;
    seed_flicker = seed + 2000003;
    start_flicker();

    fd = $fopen(bits_file, "w");
    if (fd == 0) $fatal(1, "cannot open %s", bits_file);
    v1 = 0.0;
    v2 = 0.0;
    y = 1.0;

    for (int n = 0; n < clocks; n++) begin
      time_s = n / fs;

      // PHASE 1
      // Cs samples the input, and integrator2 samples v1 as ota1 settles onto C2s.
      vin = dc + amplitude * $sin(2.0 * PI * frequency * time_s)
               + tone_amplitude * $sin(2.0 * PI * tone_frequency * time_s)
               + ktc_sigma * gauss(KTC);
      v1_sampled = v1 * (1.0 - settle1);

      // PHASE 2
      // ota1's input voltage moves the charge of every switched top plate. Its
      // finite gain leaves hold_input(v1) on the summing node, which the top
      // plates take from the integrated charge.
      ota1_input = offset + white_sigma * gauss(WHITE) + next_flicker();
      drive = a1 * (vin - full_scale * y - referral * ota1_input) * (1.0 - settle2);
      target = v1 + hold_input(v1) + drive + leak * v1;
      v1_next = target;
      for (int k = 0; k < 4; k++)
        v1_next = target - hold_input(v1_next) * (1.0 + top_over_integrating);
      v2_next = v2 + a2 * v1_sampled - b2 * y;
      v1 = v1_next;
      v2 = v2_next;

      // GAP
      y = (v2 + comparator_offset > 0.0) ? 1.0 : -1.0;
      $fwrite(fd, "%0d", y > 0.0);
    end
    $fwrite(fd, "\n");
    $fclose(fd);
    $finish;
  end

endmodule
