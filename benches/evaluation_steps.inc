* Breakpoints every 20 ps over the first 640 ps after each falling clock edge (15 ns,
* then every 20 ns) hold the time step down while the latch integrates. At ff, 1.98 V
* the integration lasts about 185 ps, and a 100 ps step there gave a trip point 1.6 mV
* off. The rest of the cycle keeps the deck's own largest step.
vevaluation_step0 evaluation_step0 0 pulse(0 1 {15n + 0p} 20p 20p 20p 20n)
revaluation_step0 evaluation_step0 0 1meg
vevaluation_step1 evaluation_step1 0 pulse(0 1 {15n + 80p} 20p 20p 20p 20n)
revaluation_step1 evaluation_step1 0 1meg
vevaluation_step2 evaluation_step2 0 pulse(0 1 {15n + 160p} 20p 20p 20p 20n)
revaluation_step2 evaluation_step2 0 1meg
vevaluation_step3 evaluation_step3 0 pulse(0 1 {15n + 240p} 20p 20p 20p 20n)
revaluation_step3 evaluation_step3 0 1meg
vevaluation_step4 evaluation_step4 0 pulse(0 1 {15n + 320p} 20p 20p 20p 20n)
revaluation_step4 evaluation_step4 0 1meg
vevaluation_step5 evaluation_step5 0 pulse(0 1 {15n + 400p} 20p 20p 20p 20n)
revaluation_step5 evaluation_step5 0 1meg
vevaluation_step6 evaluation_step6 0 pulse(0 1 {15n + 480p} 20p 20p 20p 20n)
revaluation_step6 evaluation_step6 0 1meg
vevaluation_step7 evaluation_step7 0 pulse(0 1 {15n + 560p} 20p 20p 20p 20n)
revaluation_step7 evaluation_step7 0 1meg
