# Bring-up time-out counted in polls

The first driver counted its lock time-out by adding 1 µs for each poll of STATUS. Each poll also reads STATUS twice, four `pclk` cycles a read at 40 MHz, so a poll took about 1.2 to 1.4 µs. In the harness, with the reference leaving out one edge in 100, the driver saw lock at 54.75 µs of simulated time while its count of polls was still under the 40 µs time-out.

The port now has a free-running microsecond timer (`time_us`), and each attempt times out when 40 µs have passed on it since the attempt began. The `lock_timeout` case returns after 40.45 µs and checks that the return falls between 40 and 45 µs.
