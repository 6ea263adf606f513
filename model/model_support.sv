`timescale 1ps / 1ps
package model_support;

  typedef real values_t[$];

  // parameter file: a key, a count, then that many numbers on each line; '#' starts a comment line
  function automatic values_t load(string path, string key);
    values_t values;
    int fd, count;
    string word;
    real value;
    logic found;
    found = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open parameter file %s", path);
    while (!found && $fscanf(fd, "%s", word) == 1) begin
      if (word.substr(0, 0) == "#") begin
        void'($fgets(word, fd));
        continue;
      end
      if ($fscanf(fd, "%d", count) != 1) $fatal(1, "model: %s: no count after %s", path, word);
      for (int i = 0; i < count; i++) begin
        if ($fscanf(fd, "%f", value) != 1) $fatal(1, "model: %s: %s holds fewer than %0d values", path, word, count);
        if (word == key) values.push_back(value);
      end
      found = (word == key);
    end
    $fclose(fd);
    if (!found) $fatal(1, "model: %s has no %s", path, key);
    return values;
  endfunction

  function automatic string parameter_path();
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE");
    return path;
  endfunction

  // counter-based Gaussian draws: each draw is a hash of the seed and its own index, so a draw does not
  // depend on how many came before it, on reset timing or on power-up values
  function automatic longint unsigned mix(longint unsigned x);
    x = (x ^ (x >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    x = (x ^ (x >> 27)) * 64'h94D0_49BB_1331_11EB;
    return x ^ (x >> 31);
  endfunction

  function automatic real uniform_of(longint unsigned x);
    longint unsigned scrambled;
    scrambled = x * 64'h2545F4914F6CDD1D;
    return (real'(scrambled >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal_of(longint unsigned first, longint unsigned second);
    return $sqrt(-2.0 * $ln(uniform_of(first))) * $cos(6.283185307179586 * uniform_of(second));
  endfunction

  function automatic real normal_at(longint unsigned seed, longint unsigned index);
    longint unsigned base;
    base = mix(seed + 64'h9E37_79B9_7F4A_7C15 * index);
    return normal_of(mix(base ^ 64'h1), mix(base ^ 64'h2));
  endfunction

  // erfc with under 1.2e-7 relative error (Numerical Recipes, erfcc)
  function automatic real erfc(real x);
    real z, t, r;
    z = (x < 0) ? -x : x;
    t = 1.0 / (1.0 + 0.5 * z);
    r = t * $exp(-z * z - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 +
        t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587 +
        t * (-0.82215223 + t * 0.17087277)))))))));
    return (x >= 0) ? r : 2.0 - r;
  endfunction

  function automatic real q_function(real x);
    return 0.5 * erfc(x / 1.4142135623730951);
  endfunction

endpackage
