# Mean, sigma and mean plus and minus three sigma of the iz lines of Monte Carlo logs
import statistics
import sys

for path in sys.argv[1:]:
    values = [float(line.split("=")[1]) for line in open(path) if " iz = " in line]
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    print(f"{path}: samples {len(values)} mean {mean:.4f} sigma {sigma:.4f} "
          f"mean-3sigma {mean - 3 * sigma:.4f} mean+3sigma {mean + 3 * sigma:.4f} uA")
