import glob
import re
import sys

import numpy as np

pattern, names = sys.argv[1], sys.argv[2:]
rows = []
for log in sorted(glob.glob(pattern + "/log")):
    text = open(log).read()
    row = []
    for name in names:
        match = re.search(r"^%s = (\S+)" % re.escape(name), text, flags=re.M)
        row.append(float(match.group(1)) if match else np.nan)
    rows.append(row)
rows = np.array(rows)
print("%d runs" % len(rows))
for column, name in enumerate(names):
    values = rows[:, column]
    mean, sigma = np.nanmean(values), np.nanstd(values, ddof=1) if len(values) > 1 else 0
    print("%-12s mean %+.4g  sigma %.4g  |mean|+3sigma %.4g  min %+.4g  max %+.4g" % (
        name, mean, sigma, abs(mean) + 3 * sigma, np.nanmin(values), np.nanmax(values)))
