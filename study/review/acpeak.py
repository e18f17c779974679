import sys
import numpy as np

for path in sys.argv[1:]:
    data = np.loadtxt(path, skiprows=1)
    f, gain = data[:, 0], data[:, 1]
    low = gain[0]
    below = np.where(gain < low / np.sqrt(2))[0]
    bw = f[below[0]] if len(below) else float("nan")
    k = np.argmax(gain)
    print("%-50s |H(1k)| %.4f  peak %.4f (%+.2f dB) at %.1f MHz  -3 dB %.1f MHz" % (
        path, low, gain[k], 20 * np.log10(gain[k] / low), f[k] / 1e6, bw / 1e6))
