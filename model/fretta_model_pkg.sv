// ----------------------------------------------------------------------------
// fretta_model_pkg.sv : parameter file reader of the model
// ----------------------------------------------------------------------------

package fretta_model_pkg;

    localparam real BOLTZMANN = 1.380649e-23;

    // Every line of the file is read on each call, so an unparsed line stops
    // the run even when it does not hold the name asked for.
    function automatic real parameter_value(input string name);
        string  path;
        string  line;
        string  key;
        string  rest;
        integer handle;
        integer count;
        integer number;
        real    value;
        real    found_value;
        bit     found;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: no parameter file, give +params=FILE");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "model: cannot open parameter file %s", path);

        found  = 0;
        number = 0;
        while ($fgets(line, handle)) begin
            number++;
            key   = "";
            count = $sscanf(line, "%s = %f %s", key, value, rest);
            if (count <= 0 || (count == 1 && key.len() > 0 && key[0] == "#"))
                continue;
            if (count != 2)
                $fatal(1, "model: %s:%0d: unparsed line %s", path, number, line);
            if (key == name) begin
                if (found)
                    $fatal(1, "model: %s:%0d: %s given twice", path, number, name);
                found       = 1;
                found_value = value;
            end
        end
        $fclose(handle);

        if (!found)
            $fatal(1, "model: parameter %s missing from %s", name, path);
        return found_value;
    endfunction

endpackage
