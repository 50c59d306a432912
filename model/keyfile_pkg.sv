// ============================================================================
// keyfile_pkg -- reader of the model's text files: a key and its values a line
// ============================================================================
// '#' starts a comment. A key named compound (pulse, branch) takes its first value
// into its name ("pulse -2"). Every failure is fatal and names the file and line:
// a missing file, a repeated or unknown key, a missing key, a value that is not a
// number, a wrong count of values.
package keyfile_pkg;

  // ---- one line of a file -----------------------------------------------------
  class keyline;
    string key;
    string val[$];
    int    lineno;
    bit    used;
  endclass

  // ---- a number: [sign] digits [. digits] [e [sign] digits], nothing else ------
  function automatic bit is_number(string s);
    int  i, nd;
    byte c;
    i  = 0;
    nd = 0;
    if (s.len() == 0) return 0;
    c = s.getc(0);
    if (c == "+" || c == "-") i++;
    while (i < s.len() && s.getc(i) >= "0" && s.getc(i) <= "9") begin i++; nd++; end
    if (i < s.len() && s.getc(i) == ".") begin
      i++;
      while (i < s.len() && s.getc(i) >= "0" && s.getc(i) <= "9") begin i++; nd++; end
    end
    if (nd == 0) return 0;
    if (i < s.len() && (s.getc(i) == "e" || s.getc(i) == "E")) begin
      i++;
      nd = 0;
      if (i < s.len() && (s.getc(i) == "+" || s.getc(i) == "-")) i++;
      while (i < s.len() && s.getc(i) >= "0" && s.getc(i) <= "9") begin i++; nd++; end
      if (nd == 0) return 0;
    end
    return i == s.len();
  endfunction

  class keyfile;
    string  path;
    string  what;
    keyline lines[string];
    string  compound[$];

    function new(string p, string w);
      path = p;
      what = w;
    endfunction

    function bit is_compound(string k);
      foreach (compound[i]) if (compound[i] == k) return 1;
      return 0;
    endfunction

    // ---- tokenise the whole file ----------------------------------------------
    function void read();
      int     fd, ch, lineno;
      bit     in_comment;
      string  tok;
      string  toks[$];
      keyline kl;
      if (path == "") $fatal(1, "model: no %s file given", what);
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "model: cannot open the %s file '%s'", what, path);
      lineno     = 1;
      in_comment = 0;
      tok        = "";
      forever begin
        ch = $fgetc(fd);
        if (ch == 10 || ch < 0) begin
          if (tok != "") toks.push_back(tok);
          tok = "";
          if (toks.size() == 1)
            $fatal(1, "model: %s file '%s' line %0d: key '%s' has no value", what, path, lineno, toks[0]);
          if (toks.size() > 1) begin
            kl        = new;
            kl.lineno = lineno;
            kl.key    = toks.pop_front();
            if (is_compound(kl.key)) kl.key = {kl.key, " ", toks.pop_front()};
            kl.val    = toks;
            if (lines.exists(kl.key))
              $fatal(1, "model: %s file '%s' line %0d: key '%s' repeated (line %0d)", what, path,
                     lineno, kl.key, lines[kl.key].lineno);
            lines[kl.key] = kl;
          end
          toks.delete();
          in_comment = 0;
          lineno++;
          if (ch < 0) break;
        end else if (in_comment) begin
          // rest of the line is a comment
        end else if (ch == "#") begin
          in_comment = 1;
          if (tok != "") toks.push_back(tok);
          tok = "";
        end else if (ch == " " || ch == 9 || ch == 13) begin
          if (tok != "") toks.push_back(tok);
          tok = "";
        end else begin
          tok = {tok, string'(8'(ch))};
        end
      end
      $fclose(fd);
      if (lines.size() == 0) $fatal(1, "model: %s file '%s' holds no key", what, path);
    endfunction

    // ---- values of a key --------------------------------------------------------
    function keyline get(string key, int n);
      keyline kl;
      if (!lines.exists(key)) $fatal(1, "model: %s file '%s' has no key '%s'", what, path, key);
      kl = lines[key];
      if (kl.val.size() != n)
        $fatal(1, "model: %s file '%s' line %0d: key '%s' has %0d values, needs %0d", what, path,
               kl.lineno, key, kl.val.size(), n);
      kl.used = 1;
      return kl;
    endfunction

    function string text(string key);
      keyline kl;
      kl = get(key, 1);
      return kl.val[0];
    endfunction

    function real num_at(keyline kl, int i);
      real r;
      if (!is_number(kl.val[i]))
        $fatal(1, "model: %s file '%s' line %0d: key '%s' value %0d '%s' is not a number", what,
               path, kl.lineno, kl.key, i + 1, kl.val[i]);
      void'($sscanf(kl.val[i], "%g", r));
      return r;
    endfunction

    function real num(string key);
      keyline kl;
      kl = get(key, 1);
      return num_at(kl, 0);
    endfunction

    function int whole(string key, int lo, int hi);
      real r;
      int  k;
      r = num(key);
      k = int'(r);
      if (real'(k) != r || k < lo || k > hi)
        $fatal(1, "model: %s file '%s' line %0d: key '%s' = %s, needs a whole number %0d..%0d",
               what, path, lines[key].lineno, key, lines[key].val[0], lo, hi);
      return k;
    endfunction

    // ---- every line must have been asked for ---------------------------------------
    function void check_all_used();
      foreach (lines[k])
        if (!lines[k].used)
          $fatal(1, "model: %s file '%s' line %0d: unknown key '%s'", what, path, lines[k].lineno, k);
    endfunction
  endclass

endpackage
