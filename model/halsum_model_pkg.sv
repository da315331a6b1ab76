// Model parameters and shared equations
package halsum_model_pkg;

  // times in ps, currents in A, voltages in V
  localparam real Ui = 1000.0;
  localparam int GridPerUi = 32;
  localparam real Grid = Ui / GridPerUi;
  localparam int Ring = 128;

  // index of a symbol or slot in the rings
  typedef logic [$clog2(Ring) - 1:0] ring_index_t;

  real   given[string];
  string source = "";
  bit    ready = 1'b0;

  // slices of a byte that have taken their bench conditions
  int    slices_set = 0;

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_number(string text);
    bit seen_digit = 1'b0;
    for (int i = 0; i < text.len(); i++) begin
      byte c = text.getc(i);
      if (is_digit(c)) seen_digit = 1'b1;
      else if (!(c == "." || c == "e" || c == "E" || c == "+" || c == "-")) return 1'b0;
    end
    return seen_digit;
  endfunction

  // name_N of a table
  function automatic bit is_table_entry(string name);
    int i = name.len() - 1;
    if (i < 1 || !is_digit(name.getc(i))) return 1'b0;
    while (i > 0 && is_digit(name.getc(i))) i--;
    return name.getc(i) == "_";
  endfunction

  // words of a line up to a # comment
  function automatic void split(string line, ref string words[$]);
    string word = "";
    words.delete();
    for (int i = 0; i < line.len(); i++) begin
      byte c = line.getc(i);
      if (c == "#") break;
      if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
        if (word != "") words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(c)};
      end
    end
    if (word != "") words.push_back(word);
  endfunction

  // Read "name value" lines, # comments, SI units. Anything else stops the run.
  task automatic load(string path);
    int    fd;
    int    number = 0;
    int    tables = 0;
    string line;
    string words[$];
    real   value;

    // Read a file once, since every slice of a byte asks for the same one
    if (source == path) return;
    if (source != "") $fatal(1, "halsum_model: %s after %s, one parameter file a run", path, source);

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "halsum_model: cannot open parameter file %s", path);
    source = path;
    while ($fgets(line, fd) != 0) begin
      number++;
      split(line, words);
      if (words.size() == 0) continue;
      if (words.size() != 2 || !is_number(words[1]) || $sscanf(words[1], "%f", value) != 1)
        $fatal(1, "halsum_model: %s:%0d: cannot read '%s'", path, number, line);
      if (given.exists(words[0]))
        $fatal(1, "halsum_model: %s:%0d: %s given twice", path, number, words[0]);
      given[words[0]] = value;
      if (is_table_entry(words[0])) tables++;
      else $display("halsum_model: %s = %g", words[0], value);
    end
    $fclose(fd);
    if (number == 0) $fatal(1, "halsum_model: %s is empty", path);
    $display("halsum_model: read %0d parameters and %0d table points from %s",
             given.num() - tables, tables, path);
  endtask

  function automatic real get(string name);
    if (!given.exists(name)) $fatal(1, "halsum_model: %s has no parameter %s", source, name);
    return given[name];
  endfunction

  // a time in s, as ps
  function automatic real get_ps(string name);
    return get(name) * 1.0e12;
  endfunction

  function automatic int get_count(string name);
    real count = get(name);
    if (count < 2 || count != $floor(count))
      $fatal(1, "halsum_model: %s = %g is not a point count", name, count);
    return int'(count);
  endfunction

  function automatic real table_entry(string name, int index);
    return get($sformatf("%s_%0d", name, index));
  endfunction

  // stage and line share the pad current
  function automatic real division();
    return get("r_line") / (get("r_line") + get("r_in"));
  endfunction

  function automatic real z_t_copy();
    return 4.0 * get("z_t") / get("replica_weight");
  endfunction

  // slicer input per ampere of Norton current at the pad, and into the copy, settled
  function automatic real echo_gain();
    return get("a_fvf") * get("a_s2d") * get("z_t") * division();
  endfunction

  function automatic real copy_gain();
    return get("a_fvf") * get("a_s2d") * z_t_copy() * division();
  endfunction

  // A converter unit at the slicer's scale: h(x) = x + k2 x^2 + k3 x^3
  function automatic real converter(real x, real k2, real k3);
    return x + k2 * x * x + k3 * x * x * x;
  endfunction

  function automatic ring_index_t ring(int k);
    return ring_index_t'(k % Ring);
  endfunction

  // echo_dac current of code w
  // A run of the block decks gives the DAC's settled current at every code (dac_points),
  // with its bend. Stated parameters may leave it out, and then the DAC is a straight line.
  function automatic real replica_current(int w);
    if (given.exists("dac_points")) begin
      if (get_count("dac_points") != 64)
        $fatal(1, "halsum_model: dac_points must be 64, not %g", get("dac_points"));
      return get($sformatf("dac_current_%0d", w));
    end
    return w / 63.0 * get("k_dac") * get("i_tx") / 4.0;
  endfunction

  // PRBS7 x^7 + x^6 + 1: the new bit is bit 0 of the result
  function automatic logic [6:0] prbs7_next(logic [6:0] state);
    return {state[5:0], state[6] ^ state[5]};
  endfunction

  // next state of a xorshift64* generator
  function automatic longint unsigned xorshift(longint unsigned state);
    longint unsigned next = state ^ (state >> 12);
    next = next ^ (next << 25);
    return next ^ (next >> 27);
  endfunction

  // uniform in (0, 1] from a state
  function automatic real uniform(longint unsigned state);
    longint unsigned scrambled = state * 64'h2545F4914F6CDD1D;
    return (real'(scrambled >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  // Gaussian of unit variance from a state and the one after it, Box-Muller
  function automatic real gauss(longint unsigned state);
    real first = uniform(state);
    real second = uniform(xorshift(state));
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.14159265358979 * second);
  endfunction

  // linear interpolation in a table from first, on the model grid, held at both ends
  function automatic real table_at(const ref real points[], input real first, input real tau);
    real x = (tau - first) / Grid;
    int  j;
    if (x <= 0.0) return points[0];
    j = int'($floor(x));
    if (j >= points.size() - 1) return points[points.size() - 1];
    return points[j] + (x - j) * (points[j + 1] - points[j]);
  endfunction

  // Pulse of a unit symbol through a step response, on the grid from offset: pulse[m] is
  // the response at m grid steps plus offset after the symbol's launch.
  function automatic void shifted_pulse(const ref real step[], input real first,
                                        input real offset, input int span, ref real pulse[]);
    pulse = new[span * GridPerUi];
    foreach (pulse[m])
      pulse[m] = table_at(step, first, m * Grid + offset)
               - table_at(step, first, m * Grid + offset - Ui);
  endfunction

  // offset of the grid after an instant, in [0, Grid)
  function automatic real grid_offset(real instant);
    real shift = -instant / Grid;
    return (shift - $floor(shift)) * Grid;
  endfunction

endpackage
