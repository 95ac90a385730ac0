# Monte Carlo sample 8 at the slow corner, the one sample of the sign-off's 40
# whose DNL after trim misses the row
about = "Monte Carlo sample 8 at slow"
corner = "slow"
sample = 8
