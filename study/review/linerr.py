import sys
import numpy as np

for folder in sys.argv[1:]:
    worst = []
    for name, sign in (("dc_ip.txt", 1), ("dc_in.txt", -1)):
        data = np.loadtxt(folder + "/" + name, skiprows=1)
        current, iz = data[:, 0], data[:, 1]
        iz0 = iz[np.argmin(abs(current))]
        for limit in (10e-6, 20e-6):
            points = [k for k in range(len(current)) if 1e-7 < abs(current[k]) <= limit + 1e-9 and abs(round(current[k] / 2.5e-6) * 2.5e-6 - current[k]) < 1e-9]
            chords = np.array([sign * (iz[k] - iz0) / current[k] for k in points])
            k = np.argmax(abs(chords - 1))
            worst.append((name, limit, chords.min(), chords.max(), 100 * abs(chords[k] - 1), current[points[k]]))
    print(folder)
    for name, limit, low, high, err, at in worst:
        print("  %s |I| <= %2.0f uA  chord %.4f .. %.4f  largest departure %.2f%% at %+.1f uA" % (name, limit * 1e6, low, high, err, at * 1e6))
