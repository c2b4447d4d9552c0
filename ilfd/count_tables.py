"""Window count tables for the search logic's testbenches."""

from ilfd.search import BASE_UNITS, CODES, window_count

WINDOW_SETTINGS = {4: 0, 32: 1, 256: 2, 2048: 3}

# ss transistors, high passives, 1.71 V, -40 C, divide-by-2, band 0
SS_COLD_FLOOR = 857e6
SS_COLD_EXPONENT = 0.89
SS_COLD_BAND_RATIO = 1.40
SS_COLD_READ = {0: 857e6, 20: 1038e6, 24: 1072e6, 28: 1106e6, 32: 952e6, 48: 390e6}

# The ss_cold readings were taken with I0 of 84 units
SS_COLD_BASE_UNITS = 84


def law(f_floor, exponent, band_ratio, base_units=BASE_UNITS):
    """Output frequency against band and code, growing as the DAC current to a power."""
    def frequency(band, code):
        f = f_floor * ((base_units + code) / base_units) ** exponent
        return f / band_ratio if band else f
    return frequency


def counts_of(frequency, window, f_ref):
    """Window counts of clk_half, half the output frequency, for every band and code."""
    return {(band, code): window_count(frequency(band, code) / 2, window, f_ref)
            for band in (0, 1) for code in range(CODES)}


def smooth(f_floor, exponent, band_ratio, window, f_ref):
    """Read and true counts of a chain that follows every code."""
    true = counts_of(law(f_floor, exponent, band_ratio), window, f_ref)
    return dict(true), true


def ss_cold_chain(window, f_ref):
    """The ss_cold readings of the counter chain, with their true frequencies.

    The clk_half readings at codes 0, 20, 24, 28, 32 and 48 of band 0 are the
    measured ones (design review, finding 28). Every true frequency comes from
    the i_dac to the 0.89 law of that DAC (I0 of 84 units) through 857 MHz at code 0, which gives 1142 MHz
    at code 32. Between the measured codes the reading follows the law up to
    code 28, is interpolated linearly from 28 to 32 and from 32 to 48, and is
    held at 390 MHz above code 48. Band 1 stays below 1.01 GHz, where the
    chain follows, so its readings are the law's.
    """
    true_frequency = law(SS_COLD_FLOOR, SS_COLD_EXPONENT, SS_COLD_BAND_RATIO, SS_COLD_BASE_UNITS)

    def read_frequency(band, code):
        if band:
            return true_frequency(band, code)
        if code in SS_COLD_READ:
            return SS_COLD_READ[code]
        if code < 28:
            return true_frequency(band, code)
        if code > 48:
            return SS_COLD_READ[48]
        below = max(known for known in SS_COLD_READ if known < code)
        above = min(known for known in SS_COLD_READ if known > code)
        share = (code - below) / (above - below)
        return SS_COLD_READ[below] + share * (SS_COLD_READ[above] - SS_COLD_READ[below])

    return counts_of(read_frequency, window, f_ref), counts_of(true_frequency, window, f_ref)


def missed_edge_dip(f_floor, exponent, band_ratio, limit, window, f_ref):
    """A toggle flip-flop that divides by 4 above limit, so its count falls under the floor."""
    true_frequency = law(f_floor, exponent, band_ratio)

    def read_frequency(band, code):
        f = true_frequency(band, code)
        return f / 2 if f > limit else f

    return counts_of(read_frequency, window, f_ref), counts_of(true_frequency, window, f_ref)


def write_table(path, cases, read, true):
    """Write the cases (target, window setting, lock counts) and the 128 count lines."""
    lines = [f"{len(cases)}"]
    lines += [f"{target} {setting} {lock}" for target, setting, lock in cases]
    lines += [f"{band} {code} {read[band, code]} {true[band, code]}"
              for band in (0, 1) for code in range(CODES)]
    path.write_text("\n".join(lines) + "\n")
