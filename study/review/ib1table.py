import sys

from rowlines import read_rows

for path in sys.argv[1:]:
    print("==", path)
    rows = read_rows(path, "ib1")
    print("IB1    alpha_p-  alpha_p+  alpha_n-  alpha_n+  Rp kOhm  Iz(0) uA")
    for ib1, values in rows.items():
        print("%-5s  %.4f    %.4f    %.4f    %.4f    %.3f    %+.3f" % (
            ib1, *(float(values[k]) for k in ("alpha_p-", "alpha_p+", "alpha_n-", "alpha_n+")),
            float(values["rp"]) / 1e3, float(values["iz0"]) * 1e6))
