import sys

from rowlines import read_rows

for path in sys.argv[1:]:
    print("==", path)
    rows = read_rows(path, "supply")
    print("vdd   alpha_p-  alpha_p+  alpha_n-  alpha_n+  Iz(0) uA  Ix(0) uA  md     fn     Idd uA")
    for supply, v in rows.items():
        print("%-5s %.4f    %.4f    %.4f    %.4f    %+.3f    %+.3f    %.3f  %.3f  %.1f" % (
            supply, *(float(v[k]) for k in ("alpha_p-", "alpha_p+", "alpha_n-", "alpha_n+")),
            float(v["iz0"]) * 1e6, float(v["ix0"]) * 1e6, float(v["md"]), float(v["fn"]), float(v["idd"]) * 1e6))
