import sys
import numpy

def load(path):
    data = numpy.loadtxt(path, skiprows=1)
    return data[:, 0], data[:, 1]

reference_time, reference = load(sys.argv[1])
time, vout = load(sys.argv[2])

# both runs on the union of their time points
grid = numpy.union1d(reference_time, time)
grid = grid[grid <= min(reference_time[-1], time[-1])]
difference = numpy.interp(grid, time, vout) - numpy.interp(grid, reference_time, reference)
worst = numpy.argmax(numpy.abs(difference))
late = grid >= 0.6e-6  # after the wake-up
print("points = %d" % len(time))
print("max_dv_mv = %.3f at %.1f ns" % (1e3 * abs(difference[worst]), 1e9 * grid[worst]))
print("max_dv_after_600ns_mv = %.3f" % (1e3 * numpy.max(numpy.abs(difference[late]))))
print("vout_end_v = %.6f" % numpy.interp(1.05e-6, time, vout))
