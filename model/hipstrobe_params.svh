// Reader of the model's parameter file, included in the model and its testbenches.

    localparam int STROBE_ROWS_MAX = 64;

    real threshold_ps [TAPS];                          // launch to the crossing at sampler k
    real offset_ps [TAPS];                             // sampler k's timing offset
    real toa_launch_ps;                                // PULSE rise to the launch
    real cal_launch_ps;                                // CALCLK rise to the launch
    int  strobe_rows;
    real strobe_lead_ps [STROBE_ROWS_MAX];             // rows in increasing lead
    real toa_strobe_ps [STROBE_ROWS_MAX][TAPS / 8];    // CLK rise to slice j's sampler clock
    real cal1_strobe_ps [TAPS / 8];                    // CALCLK fall to slice j's sampler clock
    real cal2_strobe_ps [TAPS / 8];
    real ready_ns;                                     // PD fall to READY

    // Icarus reads "\r" as a plain r, so carriage return is given by its code.
    function automatic bit is_blank(input byte character);
        return character == " " || character == "\t" || character == "\n" || character == 8'h0d;
    endfunction

    // NUMBER SYNTAX
    // An optional sign, digits with at most one point, and an optional
    // exponent. The simulator's own conversion stops silently at the first
    // bad character, so every word is checked here first.
    function automatic bit is_number(input string word);
        int position;
        int digits;
        int exponent_digits;

        position = 0;
        digits = 0;
        if (word.len() == 0) return 1'b0;

        if (word[0] == "+" || word[0] == "-") position++;

        while (position < word.len() && word[position] >= "0" && word[position] <= "9") begin
            digits++;
            position++;
        end
        if (position < word.len() && word[position] == ".") begin
            position++;
            while (position < word.len() && word[position] >= "0" && word[position] <= "9") begin
                digits++;
                position++;
            end
        end
        if (digits == 0) return 1'b0;

        if (position < word.len() && (word[position] == "e" || word[position] == "E")) begin
            position++;
            if (position < word.len() && (word[position] == "+" || word[position] == "-")) position++;
            exponent_digits = 0;
            while (position < word.len() && word[position] >= "0" && word[position] <= "9") begin
                exponent_digits++;
                position++;
            end
            if (exponent_digits == 0) return 1'b0;
        end

        return position == word.len();
    endfunction

    // WORDS OF A LINE
    // Queues are kept static because Icarus crashes on a queue inside an
    // automatic task.
    string words [$];

    task split_line(input string line);
        int position;
        int start;

        words.delete();
        position = 0;
        while (position < line.len()) begin
            while (position < line.len() && is_blank(line[position])) position++;
            if (position >= line.len()) break;
            start = position;
            while (position < line.len() && !is_blank(line[position])) position++;
            words.push_back(line.substr(start, position - 1));
        end
    endtask

    // FILE READER
    task read_params(input string path);
        int fd;
        int line_number;
        string line;
        string word;
        string keyword;
        real values [$];
        bit seen_taps, seen_slices, seen_threshold, seen_offset, seen_toa_launch;
        bit seen_cal_launch, seen_cal1, seen_cal2, seen_ready;
        real swap_lead;
        real swap_row [TAPS / 8];

        seen_taps = 0;
        seen_slices = 0;
        seen_threshold = 0;
        seen_offset = 0;
        seen_toa_launch = 0;
        seen_cal_launch = 0;
        seen_cal1 = 0;
        seen_cal2 = 0;
        seen_ready = 0;
        strobe_rows = 0;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "%s: cannot open the parameter file", path);

        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;

            split_line(line);
            if (words.size() == 0) continue;
            keyword = words.pop_front();
            if (keyword[0] == "#") continue;

            values.delete();
            foreach (words[i]) begin
                word = words[i];
                if (!is_number(word))
                    $fatal(1, "%s:%0d: '%s' is not a number", path, line_number, word);
                values.push_back(word.atoreal());
            end

            // Keywords
            if (keyword == "taps") begin
                if (seen_taps) $fatal(1, "%s:%0d: taps given twice", path, line_number);
                if (values.size() != 1 || values[0] != TAPS)
                    $fatal(1, "%s:%0d: taps must be %0d", path, line_number, TAPS);
                seen_taps = 1;
            end else if (keyword == "slices") begin
                if (seen_slices) $fatal(1, "%s:%0d: slices given twice", path, line_number);
                if (values.size() != 1 || values[0] != TAPS / 8)
                    $fatal(1, "%s:%0d: slices must be %0d", path, line_number, TAPS / 8);
                seen_slices = 1;
            end else if (keyword == "threshold_ps") begin
                if (seen_threshold) $fatal(1, "%s:%0d: threshold_ps given twice", path, line_number);
                if (values.size() != TAPS)
                    $fatal(1, "%s:%0d: threshold_ps needs %0d numbers", path, line_number, TAPS);
                foreach (values[k]) threshold_ps[k] = values[k];
                seen_threshold = 1;
            end else if (keyword == "offset_ps") begin
                if (seen_offset) $fatal(1, "%s:%0d: offset_ps given twice", path, line_number);
                if (values.size() != TAPS)
                    $fatal(1, "%s:%0d: offset_ps needs %0d numbers", path, line_number, TAPS);
                foreach (values[k]) offset_ps[k] = values[k];
                seen_offset = 1;
            end else if (keyword == "toa_launch_ps") begin
                if (seen_toa_launch) $fatal(1, "%s:%0d: toa_launch_ps given twice", path, line_number);
                if (values.size() != 1 || values[0] < 0)
                    $fatal(1, "%s:%0d: toa_launch_ps needs one latency of 0 or more", path, line_number);
                toa_launch_ps = values[0];
                seen_toa_launch = 1;
            end else if (keyword == "cal_launch_ps") begin
                if (seen_cal_launch) $fatal(1, "%s:%0d: cal_launch_ps given twice", path, line_number);
                if (values.size() != 1 || values[0] < 0)
                    $fatal(1, "%s:%0d: cal_launch_ps needs one latency of 0 or more", path, line_number);
                cal_launch_ps = values[0];
                seen_cal_launch = 1;
            end else if (keyword == "toa_strobe_ps") begin
                if (values.size() != 1 + TAPS / 8)
                    $fatal(1, "%s:%0d: toa_strobe_ps needs a lead and %0d latencies", path, line_number,
                           TAPS / 8);
                if (strobe_rows == STROBE_ROWS_MAX)
                    $fatal(1, "%s:%0d: more than %0d toa_strobe_ps rows", path, line_number, STROBE_ROWS_MAX);
                strobe_lead_ps[strobe_rows] = values[0];
                for (int j = 0; j < TAPS / 8; j++) begin
                    if (values[j + 1] < 0)
                        $fatal(1, "%s:%0d: negative strobe latency", path, line_number);
                    toa_strobe_ps[strobe_rows][j] = values[j + 1];
                end
                strobe_rows++;
            end else if (keyword == "cal1_strobe_ps" || keyword == "cal2_strobe_ps") begin
                if ((keyword == "cal1_strobe_ps" && seen_cal1) || (keyword == "cal2_strobe_ps" && seen_cal2))
                    $fatal(1, "%s:%0d: %s given twice", path, line_number, keyword);
                if (values.size() != TAPS / 8)
                    $fatal(1, "%s:%0d: %s needs %0d latencies", path, line_number, keyword, TAPS / 8);
                foreach (values[j]) begin
                    if (values[j] < 0) $fatal(1, "%s:%0d: negative strobe latency", path, line_number);
                    if (keyword == "cal1_strobe_ps") cal1_strobe_ps[j] = values[j];
                    else                             cal2_strobe_ps[j] = values[j];
                end
                if (keyword == "cal1_strobe_ps") seen_cal1 = 1;
                else                             seen_cal2 = 1;
            end else if (keyword == "ready_ns") begin
                if (seen_ready) $fatal(1, "%s:%0d: ready_ns given twice", path, line_number);
                if (values.size() != 1 || values[0] < 0)
                    $fatal(1, "%s:%0d: ready_ns needs one time of 0 or more", path, line_number);
                ready_ns = values[0];
                seen_ready = 1;
            end else begin
                $fatal(1, "%s:%0d: unknown keyword '%s'", path, line_number, keyword);
            end
        end
        $fclose(fd);

        // Completeness
        if (!seen_taps)       $fatal(1, "%s: taps is missing", path);
        if (!seen_slices)     $fatal(1, "%s: slices is missing", path);
        if (!seen_threshold)  $fatal(1, "%s: threshold_ps is missing", path);
        if (!seen_offset)     $fatal(1, "%s: offset_ps is missing", path);
        if (!seen_toa_launch) $fatal(1, "%s: toa_launch_ps is missing", path);
        if (!seen_cal_launch) $fatal(1, "%s: cal_launch_ps is missing", path);
        if (strobe_rows == 0) $fatal(1, "%s: toa_strobe_ps is missing", path);
        if (!seen_cal1)       $fatal(1, "%s: cal1_strobe_ps is missing", path);
        if (!seen_cal2)       $fatal(1, "%s: cal2_strobe_ps is missing", path);
        if (!seen_ready)      $fatal(1, "%s: ready_ns is missing", path);

        // Strobe rows in increasing lead
        for (int row = 1; row < strobe_rows; row++)
            for (int other = row; other > 0 && strobe_lead_ps[other - 1] > strobe_lead_ps[other]; other--) begin
                swap_lead = strobe_lead_ps[other];
                strobe_lead_ps[other] = strobe_lead_ps[other - 1];
                strobe_lead_ps[other - 1] = swap_lead;
                for (int j = 0; j < TAPS / 8; j++) begin
                    swap_row[j] = toa_strobe_ps[other][j];
                    toa_strobe_ps[other][j] = toa_strobe_ps[other - 1][j];
                    toa_strobe_ps[other - 1][j] = swap_row[j];
                end
            end
        for (int row = 1; row < strobe_rows; row++)
            if (strobe_lead_ps[row] == strobe_lead_ps[row - 1])
                $fatal(1, "%s: two toa_strobe_ps rows at a lead of %g ps", path, strobe_lead_ps[row]);
    endtask
