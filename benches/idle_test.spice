* test inputs held low
rtest test 0 1k
rtup1 tup1 0 1k
rtdn1 tdn1 0 1k
rtup2 tup2 0 1k
rtdn2 tdn2 0 1k
rtup3 tup3 0 1k
rtdn3 tdn3 0 1k
rtup4 tup4 0 1k
rtdn4 tdn4 0 1k
rtup5 tup5 0 1k
rtdn5 tdn5 0 1k
rtup6 tup6 0 1k
rtdn6 tdn6 0 1k
rtup7 tup7 0 1k
rtdn7 tdn7 0 1k
rtup8 tup8 0 1k
rtdn8 tdn8 0 1k
