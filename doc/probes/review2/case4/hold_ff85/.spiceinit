set num_threads=1
set rndseed=17
