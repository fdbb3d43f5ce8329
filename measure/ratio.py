import math

UNIT_CAP = 25.87e-15      # one 4.1 x 4.1 um cap_cmim, typical
SENSOR_CAP = 200e-12      # C_P per leg
COUPLING_CAP = 10e-12     # C_DUP
INPUT_CAP = 80 * UNIT_CAP
FIXED_UNITS = 36          # C_f is 2 (18 - code) units
BUFFER_GAIN = 2           # C1 / C2
CODES = range(16)


def source_cap():
    return 1 / (1 / SENSOR_CAP + 1 / COUPLING_CAP + 1 / INPUT_CAP)


def feedback_cap(code):
    if code not in CODES:
        raise ValueError(f"gain code {code} is outside 0 to 15")
    return (FIXED_UNITS - 2 * code) * UNIT_CAP


def ratio_db(code):
    return 20 * math.log10(source_cap() / feedback_cap(code) * BUFFER_GAIN)


def twenty_db_code():
    return min(code for code in CODES if ratio_db(code) >= 20)
