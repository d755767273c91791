// The column model's parameters, read from the file named by +parameters, one line each:
//   supply VDD | source ILO IHI | pixel ROW C IDARK NPHIT VLOG KICK RON GAIN OFFSET
real vdd, low, high;
real capacitance [16], dark [16], nphit [16], vlog [16], kick [16], ron [16], gain [16], offset [16];

task automatic read_parameters();
    integer file, count, number, row, pixels;
    string  path, line, kind;
    real    values [9];
    bit     supplied, sourced;
    bit     seen [16];

    if (!$value$plusargs("parameters=%s", path))
        $fatal(1, "model: no +parameters file");
    file = $fopen(path, "r");
    if (file == 0)
        $fatal(1, "model: can't open %s", path);

    number = 0;
    pixels = 0;
    supplied = 0;
    sourced = 0;
    for (int index = 0; index < 16; index++)
        seen[index] = 0;
    while ($fgets(line, file) > 0) begin
        number++;
        count = $sscanf(line, "%s", kind);
        if (count != 1)
            $fatal(1, "model: %s line %0d is empty", path, number);
        // Icarus compares a string in a case statement wrongly after the first match, so
        // the kinds are told apart with ==.
        if (kind == "supply") begin
            count = $sscanf(line, "%s %f", kind, vdd);
            if (count != 2)
                $fatal(1, "model: %s line %0d: supply needs one value", path, number);
            supplied = 1;
        end else if (kind == "source") begin
            count = $sscanf(line, "%s %f %f", kind, low, high);
            if (count != 3)
                $fatal(1, "model: %s line %0d: source needs two values", path, number);
            sourced = 1;
        end else if (kind == "pixel") begin
            count = $sscanf(line, "%s %d %f %f %f %f %f %f %f %f", kind, row,
                            values[0], values[1], values[2], values[3], values[4],
                            values[5], values[6], values[7]);
            if (count != 10 || row < 0 || row > 15 || seen[row])
                $fatal(1, "model: %s line %0d: a pixel needs its row and eight values", path, number);
            capacitance[row] = values[0];
            dark[row]        = values[1];
            nphit[row]       = values[2];
            vlog[row]        = values[3];
            kick[row]        = values[4];
            ron[row]         = values[5];
            gain[row]        = values[6];
            offset[row]      = values[7];
            seen[row] = 1;
            pixels++;
        end else
            $fatal(1, "model: %s line %0d: unknown entry %s", path, number, kind);
    end
    $fclose(file);
    if (!supplied || !sourced || pixels != 16)
        $fatal(1, "model: %s lacks the supply, the source or some of the 16 pixels", path);
    for (int index = 0; index < 16; index++)
        if (capacitance[index] <= 0.0 || nphit[index] <= 0.0 || gain[index] <= 0.0)
            $fatal(1, "model: pixel %0d has a capacitance, nphit or gain that is not positive", index);
endtask
