// Parameter files of the slice model, read from the folder given as +params=DIR.
`timescale 1ps/1fs
package model_files;

  function automatic string folder();
    string dir;
    if (!$value$plusargs("params=%s", dir)) $fatal(1, "model: no parameter folder, give +params=DIR");
    return dir;
  endfunction

  function automatic int open(string name);
    int fd = $fopen({folder(), "/", name}, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s/%s", folder(), name);
    return fd;
  endfunction

  function automatic bit present(string name);
    int fd = $fopen({folder(), "/", name}, "r");
    if (fd == 0) return 0;
    $fclose(fd);
    return 1;
  endfunction

  // Icarus returns 0 and Verilator -1 at the end of a file, so a clean end is a failed read at EOF.
  function automatic void expect_end(int fd, string name);
    real extra;
    int count = $fscanf(fd, "%f", extra);
    if (count > 0 || !$feof(fd)) $fatal(1, "model: %s has more lines than expected or a garbled last line", name);
    $fclose(fd);
  endfunction

  // KEYS
  function automatic real key(string name);
    string found;
    real value, result;
    int hits = 0;
    int fd = open("model.txt");
    forever begin
      int count = $fscanf(fd, "%s %f", found, value);
      if (count == 2) begin
        if (found == name) begin
          result = value;
          hits++;
        end
      end else if (count <= 0 && $feof(fd)) begin
        break;
      end else begin
        $fatal(1, "model: model.txt is garbled after key %s", found);
      end
    end
    $fclose(fd);
    if (hits == 0) $fatal(1, "model: model.txt has no key %s", name);
    if (hits > 1) $fatal(1, "model: model.txt gives key %s %0d times", name, hits);
    return result;
  endfunction

  // CODE TABLES
  // Each line is a code, counting from 0, and columns - 1 values. values holds the values only.
  task automatic read_codes(input string name, input int rows, input int columns, output real values []);
    int fd = open(name);
    real code, number;
    values = new[rows * (columns - 1)];
    for (int row = 0; row < rows; row++) begin
      if ($fscanf(fd, "%f", code) != 1) $fatal(1, "model: %s is short or garbled at line %0d", name, row + 1);
      if (code != row) $fatal(1, "model: %s line %0d gives code %g", name, row + 1, code);
      for (int column = 1; column < columns; column++) begin
        if ($fscanf(fd, "%f", number) != 1) $fatal(1, "model: %s is short or garbled at line %0d", name, row + 1);
        values[row * (columns - 1) + column - 1] = number;
      end
    end
    expect_end(fd, name);
  endtask

  // RESPONSES
  task automatic read_response(input string name, output real dt_ps, output real samples []);
    int fd = open(name);
    real count, sample;
    if ($fscanf(fd, "%f %f", dt_ps, count) != 2) $fatal(1, "model: %s has no 'dt_ps n' line", name);
    if (dt_ps <= 0 || count < 2 || count != $rtoi(count))
      $fatal(1, "model: %s has dt_ps %g and n %g", name, dt_ps, count);
    samples = new[$rtoi(count)];
    foreach (samples[i]) begin
      if ($fscanf(fd, "%f", sample) != 1) $fatal(1, "model: %s is short or garbled at sample %0d", name, i);
      samples[i] = sample;
    end
    expect_end(fd, name);
  endtask

  // Lines of `columns` values after the `dt_ps n` line; values holds column c of sample i at
  // i * columns + c.
  task automatic read_columns(input string name, input int columns, output real dt_ps, output int count,
                              output real values []);
    int fd = open(name);
    real number, sample;
    if ($fscanf(fd, "%f %f", dt_ps, number) != 2) $fatal(1, "model: %s has no 'dt_ps n' line", name);
    if (dt_ps <= 0 || number < 2 || number != $rtoi(number))
      $fatal(1, "model: %s has dt_ps %g and n %g", name, dt_ps, number);
    count = $rtoi(number);
    values = new[count * columns];
    foreach (values[i]) begin
      if ($fscanf(fd, "%f", sample) != 1)
        $fatal(1, "model: %s is short or garbled at sample %0d", name, i / columns);
      values[i] = sample;
    end
    expect_end(fd, name);
  endtask

  // BENCH KNOBS
  function automatic real knob(string name, real value);
    real given;
    if (!$value$plusargs({name, "=%f"}, given)) return value;
    $display("model: fault knob %s = %g", name, given);
    return given;
  endfunction

endpackage
