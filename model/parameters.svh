// ----------------------------------------------------------------------------
// parameters.svh : block parameters read from the run's file
// ----------------------------------------------------------------------------

`ifndef MODEL_PARAMETERS_SVH
`define MODEL_PARAMETERS_SVH

// The file holds one `name = value` line a parameter, written by the bench
// from block simulations at the corner. Every block reads its own names, and
// a missing name, a missing file or any line that is not of that form stops
// the run, so a half-read file can never pass as a result.
function automatic real parameter_value(input string name);
    string path;
    string line;
    string key;
    string equals;
    string rest;
    real   value;
    real   found_value;
    integer handle;
    integer fields;
    integer found;

    if (!$value$plusargs("params=%s", path))
        $fatal(1, "model: no +params=FILE given");
    handle = $fopen(path, "r");
    if (handle == 0)
        $fatal(1, "model: cannot open parameter file %s", path);

    found = 0;
    found_value = 0.0;
    while (!$feof(handle)) begin
        line = "";
        fields = $fgets(line, handle);
        if (fields == 0 || line.len() == 0 || line.substr(0, 0) == "#" || line == "\n")
            continue;
        fields = $sscanf(line, "%s %s %f %s", key, equals, value, rest);
        if (fields != 3 || equals != "=")
            $fatal(1, "model: unparsed line in %s: %s", path, line);
        if (key == name) begin
            found = found + 1;
            found_value = value;
        end
    end
    $fclose(handle);

    if (found != 1)
        $fatal(1, "model: parameter %s found %0d times in %s", name, found, path);
    return found_value;
endfunction

function automatic string indexed(input string name, input integer index);
    string text;
    text.itoa(index);
    return {name, text};
endfunction

`endif
