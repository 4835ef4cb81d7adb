# Time step of the pump transients

A 300 ns transient of refbuf, pfd, cp and lf at a 2 ps maximum step took 576 s at about 4 ms a step, over the three-minute budget for one run. The spur bench uses a 10 ps maximum step, 400 steps a reference cycle, and the simulator still refines the step at every edge. A 64 ns search run then takes about 40 s, and the ripple run, now 96 ns, about 60 s. The lock search and ripple together took 254 to 279 s a corner with two jobs. The same search at a 2 ps step moved the offset at tt by 0.8 ps.
