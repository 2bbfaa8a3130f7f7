hav::block pulser -coarse 3
