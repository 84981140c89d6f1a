# made-up timing record for tests/test_population.py
instances = 200
supplies = 101
run = "a made-up case"
batched_cpu_s = 30.0
transient_cpu_s = 4500.0
one_supply_batched_cpu_s = 20.0
one_supply_transient_cpu_s = 30.0
