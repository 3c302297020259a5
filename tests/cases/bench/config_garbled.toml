# a signoff file cut off inside a cell's fixture
[[cell]]
name = "hlo_tff"
fixture = """
vvbn VBN 0 0.6
