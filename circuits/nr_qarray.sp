* nr_qarray: npn13G2 unit array of nr_core (written by scripts/gen_arrays.py, do not edit)
* every unit is its own instance, so each draws its own mismatch
* selft=0: 94 nA at about 0.7 V is 66 nW a unit, under 1 mK of self-heating,
* and the kit's self-heating network stalls at zero current and cold
.subckt nr_qarray A C D VSSA
* q1: 32 units
xq1_000 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_001 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_002 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_003 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_004 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_005 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_006 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_007 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_008 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_009 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_010 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_011 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_012 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_013 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_014 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_015 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_016 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_017 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_018 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_019 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_020 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_021 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_022 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_023 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_024 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_025 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_026 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_027 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_028 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_029 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_030 A A VSSA VSSA npn13G2 Nx=1 selft=0
xq1_031 A A VSSA VSSA npn13G2 Nx=1 selft=0
* q2: 256 units
xq2_000 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_001 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_002 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_003 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_004 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_005 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_006 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_007 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_008 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_009 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_010 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_011 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_012 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_013 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_014 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_015 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_016 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_017 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_018 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_019 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_020 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_021 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_022 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_023 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_024 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_025 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_026 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_027 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_028 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_029 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_030 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_031 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_032 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_033 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_034 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_035 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_036 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_037 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_038 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_039 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_040 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_041 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_042 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_043 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_044 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_045 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_046 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_047 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_048 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_049 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_050 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_051 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_052 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_053 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_054 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_055 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_056 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_057 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_058 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_059 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_060 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_061 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_062 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_063 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_064 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_065 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_066 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_067 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_068 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_069 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_070 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_071 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_072 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_073 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_074 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_075 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_076 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_077 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_078 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_079 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_080 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_081 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_082 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_083 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_084 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_085 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_086 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_087 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_088 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_089 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_090 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_091 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_092 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_093 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_094 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_095 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_096 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_097 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_098 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_099 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_100 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_101 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_102 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_103 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_104 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_105 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_106 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_107 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_108 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_109 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_110 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_111 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_112 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_113 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_114 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_115 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_116 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_117 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_118 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_119 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_120 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_121 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_122 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_123 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_124 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_125 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_126 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_127 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_128 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_129 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_130 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_131 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_132 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_133 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_134 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_135 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_136 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_137 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_138 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_139 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_140 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_141 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_142 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_143 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_144 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_145 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_146 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_147 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_148 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_149 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_150 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_151 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_152 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_153 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_154 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_155 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_156 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_157 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_158 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_159 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_160 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_161 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_162 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_163 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_164 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_165 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_166 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_167 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_168 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_169 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_170 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_171 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_172 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_173 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_174 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_175 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_176 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_177 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_178 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_179 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_180 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_181 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_182 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_183 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_184 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_185 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_186 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_187 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_188 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_189 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_190 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_191 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_192 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_193 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_194 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_195 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_196 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_197 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_198 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_199 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_200 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_201 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_202 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_203 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_204 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_205 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_206 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_207 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_208 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_209 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_210 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_211 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_212 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_213 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_214 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_215 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_216 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_217 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_218 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_219 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_220 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_221 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_222 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_223 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_224 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_225 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_226 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_227 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_228 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_229 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_230 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_231 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_232 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_233 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_234 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_235 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_236 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_237 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_238 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_239 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_240 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_241 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_242 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_243 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_244 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_245 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_246 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_247 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_248 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_249 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_250 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_251 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_252 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_253 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_254 C C VSSA VSSA npn13G2 Nx=1 selft=0
xq2_255 C C VSSA VSSA npn13G2 Nx=1 selft=0
* q3: 32 units
xq3_000 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_001 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_002 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_003 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_004 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_005 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_006 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_007 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_008 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_009 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_010 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_011 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_012 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_013 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_014 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_015 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_016 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_017 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_018 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_019 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_020 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_021 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_022 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_023 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_024 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_025 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_026 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_027 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_028 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_029 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_030 D D VSSA VSSA npn13G2 Nx=1 selft=0
xq3_031 D D VSSA VSSA npn13G2 Nx=1 selft=0
.ends nr_qarray
