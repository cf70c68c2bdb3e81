puts "stopping before the closing line"
exit 0
