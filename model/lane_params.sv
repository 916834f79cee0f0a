// ----------------------------------------------------------------------------
// lane_params.sv          Model parameter file reader
// ----------------------------------------------------------------------------

package lane_params;

  localparam int WEIGHTS  = 6;
  localparam int SEGMENTS = 8;
  localparam int SLOTS    = 4;

  // units of segments B0..B4 and T0..T2
  function automatic int segment_units(int segment);
    return (segment < 5) ? (1 << segment) : 32;
  endfunction

  // weight index 0..5 for units 1, 2, 4, 8, 16, 32
  function automatic int segment_weight(int segment);
    return (segment < 5) ? segment : 5;
  endfunction

  function automatic string weight_name(string stem, int weight);
    return $sformatf("%s_%0d", stem, 1 << weight);
  endfunction

  // weights with equal edges share one edge shape, named by the lowest
  function automatic int edge_shape(int weight);
    real edge_s = value(weight_name("leg_edge_s", weight));

    for (int other = 0; other < weight; other++)
      if (value(weight_name("leg_edge_s", other)) == edge_s)
        return other;
    return weight;
  endfunction

  // ==========================================================================
  // File
  // ==========================================================================

  function automatic string file_path();
    string path;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "lane_model: no parameter file, give +params=FILE");
    return path;
  endfunction

  function automatic string folder_of(string path);
    for (int index = path.len() - 1; index >= 0; index--)
      if (path[index] == "/")
        return path.substr(0, index);
    return "";
  endfunction

  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  // Lines are split by hand, so that a name with no value or with two is
  // caught instead of read as a shorter line.
  function automatic int split_line(string line, output string key, output string value);
    string words [2];
    int    count = 0;
    int    start = -1;

    for (int index = 0; index <= line.len(); index++) begin
      bit blank = (index == line.len()) || is_space(line[index]);

      if (!blank && start < 0)
        start = index;
      if (blank && start >= 0) begin
        if (count < 2)
          words[count] = line.substr(start, index - 1);
        count++;
        start = -1;
      end
    end
    key   = words[0];
    value = words[1];
    return count;
  endfunction

  function automatic string text(string name);
    string path = file_path();
    string line;
    string key;
    string value;
    string found = "";
    int    file;
    int    number = 0;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "lane_model: cannot open parameter file %s", path);

    while ($fgets(line, file) != 0) begin
      automatic int count = split_line(line, key, value);

      number++;
      if (count == 0 || key[0] == "#")
        continue;
      if (key != name)
        continue;
      if (count != 2)
        $fatal(1, "lane_model: %s:%0d: %s needs exactly one value", path, number, name);
      if (found != "")
        $fatal(1, "lane_model: %s:%0d: %s is given twice", path, number, name);
      found = value;
    end
    $fclose(file);

    if (found == "")
      $fatal(1, "lane_model: %s: parameter %s is missing", path, name);
    return found;
  endfunction

  // ==========================================================================
  // Numbers
  // ==========================================================================

  // plain decimal or exponent form, no SPICE suffix
  function automatic bit is_number(string word);
    int index  = 0;
    int digits = 0;

    if (index < word.len() && (word[index] == "+" || word[index] == "-"))
      index++;
    while (index < word.len() && word[index] >= "0" && word[index] <= "9") begin
      index++;
      digits++;
    end
    if (index < word.len() && word[index] == ".") begin
      index++;
      while (index < word.len() && word[index] >= "0" && word[index] <= "9") begin
        index++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (index < word.len() && (word[index] == "e" || word[index] == "E")) begin
      int exponent_digits = 0;

      index++;
      if (index < word.len() && (word[index] == "+" || word[index] == "-"))
        index++;
      while (index < word.len() && word[index] >= "0" && word[index] <= "9") begin
        index++;
        exponent_digits++;
      end
      if (exponent_digits == 0)
        return 0;
    end
    return index == word.len();
  endfunction

  function automatic real value(string name);
    string word = text(name);
    real   number;

    if (!is_number(word) || $sscanf(word, "%g", number) != 1)
      $fatal(1, "lane_model: parameter %s = '%s' is not a number in SI units", name, word);
    return number;
  endfunction

  function automatic real positive(string name);
    real number = value(name);

    if (!(number > 0.0))
      $fatal(1, "lane_model: parameter %s must be positive, not %g", name, number);
    return number;
  endfunction

  // A relative data file is looked for beside the parameter file first,
  // then from the working folder.
  function automatic string data_path(string name);
    string path   = text(name);
    string beside = {folder_of(file_path()), path};
    int    file;

    if (path[0] != "/") begin
      file = $fopen(beside, "r");
      if (file != 0) begin
        $fclose(file);
        return beside;
      end
    end
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "lane_model: %s %s cannot be opened", name, path);
    $fclose(file);
    return path;
  endfunction

endpackage
