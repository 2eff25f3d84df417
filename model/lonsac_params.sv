// Model parameters from the file named by +params=PATH
`timescale 1ns / 1fs

package lonsac_params;

    // one `name value` pair a line, SI units, '#' starts a comment
    real values [string];
    bit  loaded = 1'b0;

    function automatic void load();
        string path, line, name;
        real   value;
        int    fd;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: no +params=PATH given");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model: cannot open %s", path);
        while ($fgets(line, fd) > 0) begin
            if ($sscanf(line, "%s %f", name, value) == 2 && name.substr(0, 0) != "#")
                values[name] = value;
        end
        $fclose(fd);
        loaded = 1'b1;
    endfunction

    function automatic real get(input string name);
        if (!loaded)
            load();
        if (!values.exists(name))
            $fatal(1, "model: parameter %s is missing", name);
        return values[name];
    endfunction

    // for the few figures the block benches do not measure
    function automatic real get_or(input string name, input real fallback);
        if (!loaded)
            load();
        return values.exists(name) ? values[name] : fallback;
    endfunction

endpackage
